.subckt ldo VDD VSS VREF EN VOUT

* ERROR AMPLIFIER
XN1 x VREF tail VSS sg13_lv_nmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u         $ 26.5 uA each, L = 1 um for gain
XN2 d2 fb tail VSS sg13_lv_nmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u          $ 26.5 uA each, L = 1 um for gain
XP1 d2 d2 VDD VDD sg13_lv_pmos w=32u l=1u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u         $ mirror load, L = 1 um for gain
XP2 x d2 VDD VDD sg13_lv_pmos w=32u l=1u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u          $ mirror load, L = 1 um for gain
XRT tail te VSS rppd w=1u l=19u                                                              $ about 4.9 kohm, 53 uA tail
XNE te EN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u        $ enable switch, 5 mV drop

* LAG NETWORK
* The lag capacitor returns to VDD because x follows the supply.
XRZ x xz VSS rppd w=1u l=11u                                                                 $ about 2.9 kohm, flat gain above the lag
XCZ xz VDD cap_cmim w=70u l=70u                                                              $ about 7.4 pF lag capacitor

* GATE DRIVER
XP5 n5 x VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u       $ 100 uA, gm into the mirror
XN5 n5 n5 VSS VSS sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u               $ mirror input, 100 uA
XN6 pg n5 VSS VSS sg13_lv_nmos w=64u l=1u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u       $ 8 x XN5, 850 uA into the replica
XPD pg pg VDD VDD sg13_lv_pmos w=400u l=0.28u ng=40 ad=76p as=79p pd=415.2u ps=435.8u        $ one-fifth replica of the pass device

* DISABLE
XPX x EN VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u               $ x to VDD while EN is low
XPE pg EN VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u              $ pass device off while EN is low

* PASS DEVICE
XPP VOUT pg VDD VDD sg13_lv_pmos w=2000u l=0.28u ng=200 ad=380p as=383p pd=2076u ps=2096.6u  $ 8 mA at 0.24 V headroom (slow)

* FEEDBACK DIVIDER
XRF1 VOUT fb VSS rppd w=1u l=57u                                                             $ about 15 kohm, 20 uA divider
XCF VOUT fb cap_cmim w=17u l=17u                                                             $ about 0.45 pF, phase lead
XRF2 fb VSS VSS rppd w=1u l=114u                                                             $ about 30 kohm, VOUT = 1.5 VREF

* OUTPUT CAPACITOR
XC1 VOUT VSS cap_cmim w=182u l=182u                                                          $ about 50 pF
XC2 VOUT VSS cap_cmim w=182u l=182u                                                          $ about 50 pF
XC3 VOUT VSS cap_cmim w=182u l=182u                                                          $ about 50 pF
XC4 VOUT VSS cap_cmim w=182u l=182u                                                          $ about 50 pF
.ends ldo
