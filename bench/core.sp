* Olidec core bench

* The drawn core alone, fed by ideal copies of the bias currents and of the chord source's tail
* and return, k u each. The summing nodes are held at 1.65 V as ammeters. With the sign line
* high, x = (I(SN) - I(SP)) / (k u) follows H/64, where H is the weight of the steered cells
* that the step lines send to D1 (HALF 1, Q0 to Q3 2 to 16, LEAD 32).

* Figures and targets
* x_error_max_pct: largest error of x against H/64 as a share of H/64, averaged over the last
* 2 us of each 20 us point, at k = 1 and 64 and at
* H = 1 (chord 0 step 0), 33 (chord 1 step 0) and 63 (chord 1 step 15), within 0.5%, a third of
* the 1.5% endpoint limit. The core_transfer row holds it at every corner.
* bad_points: points whose x lies more than 5% from H/64, 0. The figure is printed only when it
* is 0.

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/spice/olidec_core.spice
.param vdd=3.3
.option method=gear

* Each point powers up on its own, since a step line that moves under a 64 uA tail stalls the
* simulator in the quad.
.param k=1 step=0 lead=0
.include core_fixture.inc

.control
set num_threads=1

* Six points of the modulation index
let bad_points = 0
let x_error_max = 0
let missing = -1e30
foreach kk 1 64
  foreach hh 1 33 63
    alterparam k=$kk
    alterparam step=0
    alterparam lead=1
    if $hh = 1
      alterparam lead=0
    end
    if $hh = 63
      alterparam step=1
    end
    reset
    echo "core: k = $kk, H = $hh, power-up and 20 us"
    tran 50n 30u 0 100n uic
    let x = (i(vsp) - i(vsn))/($kk*i(vrefsense)/10)
    let x_point = missing
    meas tran x_point avg x from=28u to=30u
    if x_point = missing
      let bad_points = bad_points + 1
    else
      let x_error = abs(100*(x_point/($hh/64) - 1))
      echo "core: x = $&x_point, error $&x_error %"
      let x_error_max = x_error_max + (x_error - x_error_max)*(x_error gt x_error_max)
      let bad_points = bad_points + (x_error gt 5)
    end
  end
end

* Figures
print bad_points
if bad_points = 0
  let x_error_max_pct = x_error_max
  print x_error_max_pct
end
.endc
.end
