.subckt bias VDD VSS EN VREF IB0 IB1 IB2 IB3 IB4

* MIRRORS
XPA a pg VDD VDD sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u       $ 12.5 uA branch, L for matching
XPB b pg VDD VDD sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u       $ 12.5 uA branch, L for matching
XPR VREF pg VDD VDD sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u    $ 12.5 uA into R3
XPT nb pg VDD VDD sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u      $ 12.5 uA for the amplifier tail

* DELTA VBE CORE
* With both diodes off, equal R2A and R2B would hold a and b equal at any current, and the amplifier's
* offset alone would pick a false state (VREF 0.34 V at fast). R2B is therefore 2.4 % short, so a stays
* at least 6.7 mV above b below the diodes' knee, and the amplifier drives the current up.
XQ1 a a VSS VSS npn13G2 Nx=1                                                            $ unit emitter
XR1 b e8 VSS rppd w=0.5u l=25.5u                                                        $ delta VBE across it, about 4.2 uA
XQ8 e8 e8 VSS VSS npn13G2 Nx=8                                                          $ 8:1 emitter ratio, 54 mV delta VBE
XR2A a VSS VSS rppd w=0.5u l=165u                                                       $ VBE across it, about 8.4 uA
XR2B b VSS VSS rppd w=0.5u l=161u                                                       $ 2.4 % short of R2A

* OUTPUT
XR3 VREF VSS VSS rppd w=0.5u l=91u                                                      $ 12.5 uA to 0.6 V
XCR VREF VSS cap_cmim w=60u l=60u                                                       $ about 5.4 pF, VREF filter

* ERROR AMPLIFIER
XNA pg a tail VSS sg13_lv_nmos w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u      $ 6.2 uA, L = 4 um for offset
XNB d b tail VSS sg13_lv_nmos w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u       $ 6.2 uA, L = 4 um for offset
XPD d d VDD VDD sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u              $ current density of the mirror line
XPO pg d VDD VDD sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u             $ current density of the mirror line
XNT tail nb VSS VSS sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u          $ 12.5 uA tail
XND nb nb VSS VSS sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u            $ tail mirror diode
XCC pg VDD cap_cmim w=36u l=36u                                                         $ about 1.9 pF, dominant pole on pg

* START-UP
* The sense copy of the branch current drops across an rppd resistor 1.6 times R3, so the inverter lets go
* at about half the branch current whatever the resistor corner. The core currents and the sense resistor
* track, because the branch current is a voltage across rppd.
XPS s pg VDD VDD sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u       $ same size as the mirror line
XRS s sr VSS rppd w=0.5u l=150u                                                         $ about 78 kohm, 1.6 x R3
XNS sr EN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u         $ sense load off while EN is low
XPU s EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u        $ sense node high while EN is low
XIP k s VDD VDD sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u          $ inverter, small and slow
XIN k s VSS VSS sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u          $ inverter, small and slow
XSU pg k VSS VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ pulls pg low until the core runs

* ENABLE
XPE pg EN VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u         $ pg to VDD while EN is low

* CURRENT OUTPUTS
XPI0 IB0 pg VDD VDD sg13_lv_pmos w=32u l=2u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u  $ 4 x the branch, 50 uA
XPI1 IB1 pg VDD VDD sg13_lv_pmos w=32u l=2u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u  $ 4 x the branch, 50 uA
XPI2 IB2 pg VDD VDD sg13_lv_pmos w=32u l=2u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u  $ 4 x the branch, 50 uA
XPI3 IB3 pg VDD VDD sg13_lv_pmos w=32u l=2u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u  $ 4 x the branch, 50 uA
XPI4 IB4 pg VDD VDD sg13_lv_pmos w=32u l=2u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u  $ 4 x the branch, 50 uA
.ends bias
