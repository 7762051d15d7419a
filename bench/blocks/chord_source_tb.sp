* Chord source block bench
* Prints the tail and return currents of every chord weight, their ratio
* errors, the gain trim and the supply current at k = 1 and k = 64.

.param vdd=3.3
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/chord_source.spice

* Supply and block supply ammeter
VAVDD AVDD 0 {vdd}
VAMPSUPPLY AVDD AVDDBLOCK 0

* Reference current with 1 GOhm to AVDD
IREF AVDD IREF 10u
RREF AVDD IREF 1G

* Tail held by a bench source used as an ammeter
VTAIL TAIL 0 0.5

* Return and IBOUT held near AVDD - 1 V
VRET AVDD RET 1.0
VIBOUT AVDD IBOUT 1.0

* Chord lines, one high at a time
VK1 K1 0 {vdd}
VK1B K1B 0 0
VK2 K2 0 0
VK2B K2B 0 {vdd}
VK4 K4 0 0
VK4B K4B 0 {vdd}
VK8 K8 0 0
VK8B K8B 0 {vdd}
VK16 K16 0 0
VK16B K16B 0 {vdd}
VK32 K32 0 0
VK32B K32B 0 {vdd}
VK64 K64 0 0
VK64B K64B 0 {vdd}

* Gain trim at zero (GT4 low, all other bits low)
VGT0 GT0 0 0
VGT0B GT0B 0 {vdd}
VGT1 GT1 0 0
VGT1B GT1B 0 {vdd}
VGT2 GT2 0 0
VGT2B GT2B 0 {vdd}
VGT3 GT3 0 0
VGT3B GT3B 0 {vdd}
VGT4 GT4 0 0
VGT4B GT4B 0 {vdd}

XDUT AVDDBLOCK 0 IREF K1 K1B K2 K2B K4 K4B K8 K8B K16 K16B K32 K32B K64 K64B
+ GT0 GT0B GT1 GT1B GT2 GT2B GT3 GT3B GT4 GT4B TAIL RET IBOUT chord_source

.control
set num_threads=1
echo "reading the supply"
op
setplot const
let vdd = op1.v(avdd)
destroy op1
let runs = 0
let unit = vector(1)
let tail_trim_zero = vector(1)
let gain_trim_error_minus16 = vector(1)
let gain_trim_error_plus15 = vector(1)
let tail_drop_k64 = vector(1)
let tail_k64_high = vector(1)
let vds_margin_mirror_k64 = vector(1)
let vds_margin_cascode_k64 = vector(1)

* Sweep the chord weights at two tail voltages
* Ratios are taken against k = 1 at 0.5 V.
foreach vt 0.5 0.45
 alter vtail dc = $vt
 foreach k 1 2 4 8 16 32 64
  foreach j 1 2 4 8 16 32 64
   alter vk$j dc = 0
   alter vk{$j}b dc = vdd
  end
  alter vk$k dc = vdd
  alter vk{$k}b dc = 0
  op
  let itail = -i(vtail)
  let iret = i(vret)
  if $k = 1
   if $vt = 0.5
    let unit[0] = itail
   end
  end
  if $k = 64
   if $vt = 0.5
    let tail_k64_high[0] = itail
   else
    let tail_drop_k64[0] = itail/tail_k64_high - 1
    let vds_margin_mirror_k64[0] = @n.xdut.xmtail64_1.nsg13_hv_nmos[vds] - @n.xdut.xmtail64_1.nsg13_hv_nmos[vdss]
    let vds_margin_cascode_k64[0] = @n.xdut.xctail64.nsg13_hv_nmos[vds] - @n.xdut.xctail64.nsg13_hv_nmos[vdss]
   end
  end
  let ratio_error = itail/($k*unit) - 1
  let ret_error = iret/itail - 1
  let supply = -i(vavdd) + itail
  let block_supply = i(vampsupply)
  echo "tail $vt V, k = $k"
  print itail ratio_error ret_error supply block_supply
  let runs = runs + 1
  destroy op1
 end
end

* Set k = 1 again at 0.5 V for the trim
alter vtail dc = 0.5
alter vk64 dc = 0
alter vk64b dc = vdd
alter vk1 dc = vdd
alter vk1b dc = 0
op
let tail_trim_zero[0] = -i(vtail)
destroy op1
echo "gain trim at GT = -16"
alter vgt4 dc = vdd
alter vgt4b dc = 0
op
let gain_trim_error_minus16[0] = (-i(vtail)/tail_trim_zero) - (1 - 0.008*16)
destroy op1
echo "gain trim at GT = +15"
alter vgt4 dc = 0
alter vgt4b dc = vdd
foreach b 0 1 2 3
 alter vgt$b dc = vdd
 alter vgt{$b}b dc = 0
end
op
let gain_trim_error_plus15[0] = (-i(vtail)/tail_trim_zero) - (1 + 0.008*15)
destroy op1
let runs = runs + 3
setplot const
print runs
print tail_trim_zero gain_trim_error_minus16 gain_trim_error_plus15 tail_drop_k64
print vds_margin_mirror_k64 vds_margin_cascode_k64
.endc
.end
