* Power-down sequencing
.subckt power_control AVDD AVSS PD PDB EARLY EARLYB LATE LATEB

* Power-down decision
* Assert power-down only while PD is high and PDB low. A level shifter that is not yet
* decided, with both outputs alike as AVDD rises, then leaves the chain awake, so the
* chain comes up with its supply along one branch, in a ramp and in ngspice's source
* stepping alike. The NAND's output, pd_inverted, is low in power-down.
XMIBP pdb_inverted PDB AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ light load on the level shifter
XMIBN pdb_inverted PDB AVSS AVSS sg13_hv_nmos w=1u l=0.45u $ light load on the level shifter
XMNP1 pd_inverted PD AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ NAND pull-up on PD, light load on the level shifter
XMNP2 pd_inverted pdb_inverted AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ NAND pull-up on the inverted PDB
XMNN1 pd_inverted PD nand_middle AVSS sg13_hv_nmos w=2u l=0.45u $ NAND series pair, twice the inverter's width
XMNN2 nand_middle pdb_inverted AVSS AVSS sg13_hv_nmos w=2u l=0.45u $ NAND series pair
XMAP pd_asserted pd_inverted AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ feeds the EARLYB driver
XMAN pd_asserted pd_inverted AVSS AVSS sg13_hv_nmos w=1u l=0.45u $ feeds the EARLYB driver

* Early drivers
XMEP EARLY pd_inverted AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ 0.5 pF edge in a few ns
XMEN EARLY pd_inverted AVSS AVSS sg13_hv_nmos w=1u l=0.45u $ 0.5 pF edge in a few ns
XMEBP EARLYB pd_asserted AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ matches XMEP
XMEBN EARLYB pd_asserted AVSS AVSS sg13_hv_nmos w=1u l=0.45u $ matches XMEN

* Delay node
* Charge the node at once while PD is high and let it fall through the resistor after
* PD falls. The switch opens the resistor's path in power-down, so no static current flows.
XMCHARGE delay pd_inverted AVDD AVDD sg13_hv_pmos w=10u l=0.45u $ charges 3.3 pF past the upper threshold in a few ns
XMSWITCH discharge pd_inverted AVSS AVSS sg13_hv_nmos w=1u l=0.45u $ on-resistance well under the resistor's
XRDELAY delay discharge AVSS rppd w=0.5u l=1850u b=0 $ 0.95 MOhm, with the capacitor about 3.2 us
XCDELAY delay AVSS cap_cmim w=47u l=47u $ 3.3 pF to AVSS, so a rising supply leaves the node low

* Schmitt trigger
* Keep every device weak, since the delay node passes its threshold at about 0.3 V/us and
* a plain inverter would conduct for a microsecond. The falling threshold sets the delay.
XMSP1 schmitt_top delay AVDD AVDD sg13_hv_pmos w=0.5u l=2u $ weak, crowbar under 11 uA
XMSP2 delay_bar delay schmitt_top AVDD sg13_hv_pmos w=0.5u l=2u $ matches XMSP1
XMSN2 delay_bar delay schmitt_bottom AVSS sg13_hv_nmos w=0.5u l=2u $ weak, crowbar under 11 uA
XMSN1 schmitt_bottom delay AVSS AVSS sg13_hv_nmos w=0.5u l=2u $ matches XMSN2
XMSPF schmitt_top delay_bar AVSS AVDD sg13_hv_pmos w=0.5u l=2u $ as strong as XMSP1, falling threshold near 0.32 AVDD
XMSNF schmitt_bottom delay_bar AVDD AVSS sg13_hv_nmos w=0.5u l=2u $ as strong as XMSN1, rising threshold near 0.6 AVDD

* Late drivers
XMRP delay_restored delay_bar AVDD AVDD sg13_hv_pmos w=1u l=0.45u $ small, feeds one driver
XMRN delay_restored delay_bar AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u $ small, feeds one driver
XMLP late_drive delay_bar AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ matches XMEP
XMLN late_drive delay_bar AVSS AVSS sg13_hv_nmos w=1u l=0.45u $ matches XMEN
XMLBP lateb_drive delay_restored AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ matches XMEP
XMLBN lateb_drive delay_restored AVSS AVSS sg13_hv_nmos w=1u l=0.45u $ matches XMEN

* Late edge filters
* Release the late switches over about 150 ns. A nanosecond edge on their gates kicked the
* quad's collectors and tail, which float at almost no current until the chord source wakes.
XRLATE late_drive LATE AVSS rppd w=0.5u l=200u b=0 $ 100 kOhm
XCLATE LATE AVSS cap_cmim w=26u l=26u $ 1 pF, with the load about 150 ns
XRLATEB lateb_drive LATEB AVSS rppd w=0.5u l=200u b=0 $ matches XRLATE
XCLATEB LATEB AVSS cap_cmim w=26u l=26u $ matches XCLATE
.ends power_control
