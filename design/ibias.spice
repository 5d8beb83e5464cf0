* Bias current mirror
.subckt ibias vcc gnd iref en tailc tailb idet ilad isns bleed bleedb

* Reference with beta helper
* The helper is an hv NMOS follower, because an HBT collector on VCC would see over 2 V of Vce.
Xqrefc iref casc refc gnd npn13G2 Nx=1 ; gives the reference the same Vce as the output units
Xqref refc base refe gnd npn13G2 Nx=1 ; 0.1 mA per emitter, as every mirror unit
* With 100 uA into IREF the units run at 0.986 mA. At 1.00 mA a unit the whole circuit drew
* 182 mW at tt, over the 180 mW limit.
Xrref refe gnd gnd rppd w=2u l=3.55u ; 48.7 mV, trimmed for 0.986 mA a unit
Xnhelp helpd iref base gnd sg13_hv_nmos w=40u l=0.45u ng=4 ; wide, keeps the pin below 2.0 V at ss_cold
* The helper's gate-drain capacitance would couple a supply step onto IREF and move every tail
* with it, so its drain sits behind a filter. The diode carries the mirror bases' charging
* current when IREF arrives late, which would otherwise pull the drain down and stall the helper.
* An HBT diode clamps the drop at about 0.9 V for milliamperes; a 10 um hv PMOS diode let the
* drain fall to 1 V at ss_cold and delayed the ladder after a late IREF.
Xrhelpd vcc helpd gnd rppd w=1u l=7.7u ; 2 kohm, about 0.3 V at 0.15 mA
Xchelpd helpd gnd cap_cmim w=82u l=82u ; 10 pF
Xqhelpd vcc vcc helpd gnd npn13G2 Nx=4 ; diode, off at 0.3 V of drop, Vce at most 0.9 V
Xrhelp base gnd gnd rhigh w=0.5u l=2.8u ; 0.1 mA helper bias, sets its gm
Xcref iref gnd cap_cmim w=36.5u l=36.5u ; 2 pF dominant pole of the helper loop

* Generate cascode and steering rails
Xqgen genc base gene gnd npn13G2 Nx=1 ; 65 uA copy of IREF
Xrgen gene gnd gnd rppd w=1u l=3.6u ; 1 kohm degeneration
Xngen pgate iref genc gnd sg13_hv_nmos w=10u l=0.45u ; holds the copy's Vce near 0.8 V
Xpgen pgate pgate vcc vcc sg13_hv_pmos w=10u l=1u ; mirror input
Xpsrc1 casc pgate vcc vcc sg13_hv_pmos w=10u l=1u ; four units, 0.26 mA into the rail string
Xpsrc2 casc pgate vcc vcc sg13_hv_pmos w=10u l=1u
Xpsrc3 casc pgate vcc vcc sg13_hv_pmos w=10u l=1u
Xpsrc4 casc pgate vcc vcc sg13_hv_pmos w=10u l=1u
Xrcasc casc casclow gnd rsil w=0.5u l=85.3u ; 0.25 V steering step
Xrcasclow casclow diode gnd rsil w=0.5u l=59.1u ; sets mirror Vce near 0.35 V, rises with temperature
Xqdiode diode diode gnd gnd npn13G2 Nx=1 ; tracks the cascode Vbe
Xccasc casc gnd cap_cmim w=52u l=52u ; 4 pF holds the rail through EN edges
Xccasclow casclow gnd cap_cmim w=52u l=52u ; 4 pF

* Generate hv cascode gate rail
* The rail is fed from IREF, so with IREF absent every hv cascode is off and no HBT
* collector behind one can float up towards VCC. Its 2 pF and the two 400 um dump cascode
* gates must charge before the dump HBTs leave saturation when IREF arrives late, so the rail
* runs at four times the copy current.
Xpgate gate pgate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ; 0.26 mA, rail up about 20 ns after the copy
Xrgate gate gate2 gnd rppd w=1u l=58u m=4 ; 0.95 V above two Vbe, about 2.5 V
Xdgate2 gate2 gate2 gate1 gnd npn13G2 Nx=4 ; diode, four units hold the Vbe at four times the current
Xdgate3 gate1 gate1 gnd gnd npn13G2 Nx=4 ; diode, as above
Xcgate gate gnd cap_cmim w=36u l=36u ; 2 pF

* Switch steering bases from EN
* Both bases of each steering pair swap between the two rails, so the shared emitter node
* keeps its level and the mirror bases get no charge through the collector capacitance.
Xpenb enb en vcc vcc sg13_hv_pmos w=4u l=0.45u ; small, EN sees 1 kohm
Xnenb enb en gnd gnd sg13_hv_nmos w=2u l=0.45u ; small
Xnoutc outbase en casc gnd sg13_hv_nmos w=20u l=0.45u ng=2 ; 0.1 ns into the cascode bases
Xnoutl outbase enb casclow gnd sg13_hv_nmos w=20u l=0.45u ng=2 ; as above
Xndumpc dumpbase enb casc gnd sg13_hv_nmos w=20u l=0.45u ng=2 ; as above
Xndumpl dumpbase en casclow gnd sg13_hv_nmos w=20u l=0.45u ng=2 ; as above

* Mirror core tail
* 34 units give 33.5 mA, which the core needs for its output swing with the drawn wiring
* and for the start of the highest band code. They are drawn as four instances of nine or eight,
* so that the bank averages four mismatch draws while the simulation carries four devices, not 34.
Xqcore1 cores base coree1 gnd npn13G2 Nx=10 m=9 ; 8.9 mA, its own degeneration for matching
Xrcore1 coree1 gnd gnd rppd w=20u l=3.6u m=9 ; 49 mV a unit
Xqcore2 cores base coree2 gnd npn13G2 Nx=10 m=9
Xrcore2 coree2 gnd gnd rppd w=20u l=3.6u m=9
Xqcore3 cores base coree3 gnd npn13G2 Nx=10 m=8
Xrcore3 coree3 gnd gnd rppd w=20u l=3.6u m=8
Xqcore4 cores base coree4 gnd npn13G2 Nx=10 m=8
Xrcore4 coree4 gnd gnd rppd w=20u l=3.6u m=8

* Steer core tail between output and dump
Xqcorecasc tailc outbase cores gnd npn13G2 Nx=10 m=4 ; 0.85 mA per emitter, little collector capacitance on the tail
Xqcoredump cored dumpbase cores gnd npn13G2 Nx=10 m=4 ; matches the output cascode
Xncoredump bleed gate cored gnd sg13_hv_nmos w=400u l=0.45u ng=40 ; takes the Vce off the dump HBTs at 34 mA
Xrcoredump cored gnd gnd rhigh w=0.5u l=24u ; 20 uA, keeps the idle dump Vce below 1.4 V
* The divider holds the steering node near half the tail voltage with IREF absent, so
* neither the mirror nor the cascode takes the whole floating tail voltage.
Xrcorehold1 tailc cores gnd rhigh w=0.5u l=67.6u ; 200 kohm, 2 uA
Xrcorehold2 cores gnd gnd rhigh w=0.5u l=67.6u ; 200 kohm

* Trickle core tail
Xqcoretrickle coret base corete gnd npn13G2 Nx=4 ; 0.28 mA, about 1% of the tail
Xrcoretrickle corete gnd gnd rppd w=5u l=3.6u ; trims the 1%
Xqcoretricklec tailc casc coret gnd npn13G2 Nx=1 ; always on, outside the steering

* Mirror buffer tail
* 16 units, 15.8 mA, as four instances of four
Xqbuffer1 buffers base buffere1 gnd npn13G2 Nx=10 m=4 ; 3.9 mA, its own degeneration for matching
Xrbuffer1 buffere1 gnd gnd rppd w=20u l=3.6u m=4 ; 49 mV a unit
Xqbuffer2 buffers base buffere2 gnd npn13G2 Nx=10 m=4
Xrbuffer2 buffere2 gnd gnd rppd w=20u l=3.6u m=4
Xqbuffer3 buffers base buffere3 gnd npn13G2 Nx=10 m=4
Xrbuffer3 buffere3 gnd gnd rppd w=20u l=3.6u m=4
Xqbuffer4 buffers base buffere4 gnd npn13G2 Nx=10 m=4
Xrbuffer4 buffere4 gnd gnd rppd w=20u l=3.6u m=4

* Steer buffer tail between output and dump
Xqbuffercasc tailb outbase buffers gnd npn13G2 Nx=10 m=4 ; 0.4 mA per emitter, little collector capacitance on the tail
Xqbufferdump bufferd dumpbase buffers gnd npn13G2 Nx=10 m=4 ; matches the output cascode
Xnbufferdump bleedb gate bufferd gnd sg13_hv_nmos w=400u l=0.45u ng=40 ; takes the Vce off the dump HBTs at 16 mA
Xrbufferdump bufferd gnd gnd rhigh w=0.5u l=24u ; 20 uA, keeps the idle dump Vce below 1.4 V
Xrbufferhold1 tailb buffers gnd rhigh w=0.5u l=67.6u ; 200 kohm, 2 uA
Xrbufferhold2 buffers gnd gnd rhigh w=0.5u l=67.6u ; 200 kohm

* Trickle buffer tail
Xqbuffertrickle buffert base bufferte gnd npn13G2 Nx=2 ; 0.16 mA, 1% of the tail
Xrbuffertrickle bufferte gnd gnd rppd w=2.85u l=3.6u ; trims the 1%
Xqbuffertricklec tailb casc buffert gnd npn13G2 Nx=1 ; always on, outside the steering

* Sink detector and ladder bias
Xqdet detc base dete gnd npn13G2 Nx=4 ; 0.4 mA
Xrdet dete gnd gnd rppd w=8u l=3.6u ; 50 mV
Xndet idet gate detc gnd sg13_hv_nmos w=20u l=0.45u ng=2 ; takes idet up to 2.5 V off the HBT
Xqlad ladc base lade gnd npn13G2 Nx=4 ; 0.4 mA
Xrlad lade gnd gnd rppd w=8u l=3.6u ; 50 mV
Xnlad ilad gate ladc gnd sg13_hv_nmos w=20u l=0.45u ng=2 ; ilad sits near VCC minus 1.1 V
* Hold the sunk collector
* The cascode's drain follows VCC, and its source would carry a share of a supply step to the
* mirror's base line through the HBT's base-collector capacitance. The detector's cascode has no
* such capacitor: its drain moves with the rectified level, and 2 pF on its source slowed TEST to
* a time constant of about 2.5 ns.
Xcladc ladc gnd cap_cmim w=36u l=36u ; 2 pF

* Sense core tail
Xqsense senses base sensee gnd npn13G2 Nx=1 ; 1/340 replica of the core mirror
Xrsense sensee gnd gnd rppd w=2u l=3.6u ; 50 mV
Xqsensec sensec outbase senses gnd npn13G2 Nx=1 ; steered with the core tail
Xqsensed cored dumpbase senses gnd npn13G2 Nx=1 ; dumps into bleed at EN low
Xnsense sensep gate sensec gnd sg13_hv_nmos w=10u l=0.45u ; hv cascode
Xpsensed sensep sensep vcc vcc sg13_hv_pmos w=10u l=1u ; mirror input
Xpsense isns sensep vcc vcc sg13_hv_pmos w=10u l=1u ; 1:1
Xrisns isns gnd gnd rppd w=0.5u l=19.3u ; 10 kohm, 1% loading by the 1 Mohm tester
.ends ibias
