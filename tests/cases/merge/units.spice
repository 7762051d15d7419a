* olidec_core, extracted by Magic
.subckt olidec_core AVDD AVSS D1 D2 G
X0 D1 G AVDD AVDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=6u pre_layout=0
X1 AVDD G D1 AVDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=6u pre_layout=0
X2 D1 G AVDD AVDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=6u pre_layout=0
X3 D2 G AVDD AVDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X4 AVDD AVDD AVDD AVDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=6u pre_layout=0
X5 D2 G AVSS AVSS sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=10u l=0.5u pre_layout=0
X6 D1 D1 AVSS AVSS npn13g2 nx=1
X7 AVSS AVSS AVSS AVSS npn13g2 nx=1
X8 D1 AVSS AVSS rppd l=60u w=0.5u
Cw0 AVDD AVSS 1.5e-13
Cw1 D1 AVSS 2e-15
Cw2 AVSS D1 3e-15
.ends olidec_core
