* Level shifter
.subckt level_shifter DVDD AVDD AVSS IN OUT OUTB

* Input inverter at DVDD
XMIP input_bar IN DVDD DVDD sg13_hv_pmos w=4u l=0.45u $ hv at 1.08 V gate drive, 0.72 V threshold at the cold corner
XMIN input_bar IN AVSS AVSS sg13_hv_nmos w=2u l=0.45u $ hv at 1.08 V gate drive

* Pull-downs
* Size the pull-downs to win against the latch tops with only 1.08 V of gate drive.
XMDA latch_a IN AVSS AVSS sg13_hv_nmos w=8u l=0.45u $ pulls latch_a low when IN is high
XMDB latch_b input_bar AVSS AVSS sg13_hv_nmos w=8u l=0.45u $ pulls latch_b low when IN is low

* Cross-coupled tops
XMTA latch_a latch_b AVDD AVDD sg13_hv_pmos w=0.5u l=2u $ weak, long so the pull-down wins
XMTB latch_b latch_a AVDD AVDD sg13_hv_pmos w=0.5u l=2u $ weak, matches XMTA

* Output inverters at AVDD
XMOP OUT latch_a AVDD AVDD sg13_hv_pmos w=4u l=0.45u $ drives 50 fF and the driver gates
XMON OUT latch_a AVSS AVSS sg13_hv_nmos w=2u l=0.45u $ drives 50 fF and the driver gates
XMOBP OUTB latch_b AVDD AVDD sg13_hv_pmos w=4u l=0.45u $ matches XMOP
XMOBN OUTB latch_b AVSS AVSS sg13_hv_nmos w=2u l=0.45u $ matches XMON
.ends level_shifter
