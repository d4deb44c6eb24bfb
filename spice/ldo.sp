.subckt ldo VDD VSS VREF EN VOUT lag=80u

* ERROR AMPLIFIER
XN1 x VREF tail VSS sg13_lv_nmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u         $ 47 uA each, L = 1 um for gain
XN2 d2 fb tail VSS sg13_lv_nmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u          $ 47 uA each, L = 1 um for gain
XP1 d2 d2 VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u       $ mirror load, short L puts its pole above 300 MHz
XP2 x d2 VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u        $ mirror load, short L puts its pole above 300 MHz
XRT tail te VSS rppd w=1u l=9.5u                                                             $ about 2.5 kohm, 94 uA tail for the gm the larger lag capacitor needs
XNE te EN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u        $ enable switch, 6 to 10 mV drop

* LAG NETWORK
* The lag capacitor returns to VDD because x follows the supply. The lag zero is set by rppd and MIM
* alone, while the light-load crossover falls with the transistors when hot, so the zero is placed below
* the crossover of the hot corner with low-resistance passives. The clock-rail instance carries only about
* 0.15 mA, which puts its crossover near the default lag zero, so it takes lag = 145u.
XRZ x xz VSS rppd w=1u l=10.5u                                                               $ about 2.7 kohm, flat gain above the lag, sets the x pole
XCZ xz VDD cap_cmim w={lag} l={lag}                                                           $ about 9.6 pF lag capacitor at the default 80 um

* GATE DRIVER
XP5 n5 x VDD VDD sg13_lv_pmos w=36u l=0.28u ng=12 ad=6.84p as=7.74p pd=40.56u ps=47.16u      $ small gate keeps the x pole high
XN5 n5 n5 VSS VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u               $ mirror input, 100 uA at 4 mA, short L for the n5 pole
XRN n5 VSS VSS rppd w=1u l=35u                                                               $ about 9 kohm, keeps XP5 above 30 uA at light load
XN6 pg n5 VSS VSS sg13_lv_nmos w=32u l=0.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u        $ 8 x XN5, 800 uA into the replica at 4 mA
XPD pg pg VDD VDD sg13_lv_pmos w=400u l=0.28u ng=40 ad=76p as=79p pd=415.2u ps=435.8u        $ one-fifth replica of the pass device

* DISABLE
XPX x EN VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u               $ x to VDD while EN is low
XPE pg EN VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u              $ pass device off while EN is low

* PASS DEVICE
XPP VOUT pg VDD VDD sg13_lv_pmos w=2000u l=0.28u ng=200 ad=380p as=383p pd=2076u ps=2096.6u  $ 8 mA at 0.24 V headroom (slow)

* FEEDBACK DIVIDER
XRF1 VOUT fb VSS rppd w=1u l=57u                                                             $ about 15 kohm, 20 uA divider
XCF VOUT fb cap_cmim w=24u l=24u                                                             $ about 0.9 pF, phase lead near 10 MHz
XRF2 fb VSS VSS rppd w=1u l=114u                                                             $ about 30 kohm, VOUT = 1.5 VREF

* SUPPLY FEED-FORWARD
* A current that follows the supply enters the feedback node, so the amplifier corrects the pass gate
* before VOUT has to move. The branch carries no DC current.
XRFF VDD ff VSS rppd w=0.5u l=400u                                                           $ about 200 kohm
XCFF ff fb cap_cmim w=12u l=12u                                                              $ about 0.23 pF

* OUTPUT CAPACITOR
XC1 VOUT VSS cap_cmim w=182u l=182u                                                          $ about 50 pF
XC2 VOUT VSS cap_cmim w=182u l=182u                                                          $ about 50 pF
XC3 VOUT VSS cap_cmim w=182u l=182u                                                          $ about 50 pF
XC4 VOUT VSS cap_cmim w=182u l=182u                                                          $ about 50 pF
.ends ldo
