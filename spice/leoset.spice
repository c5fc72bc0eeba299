* Leoset monitor

.include threshold_core.spice
.include ../build/netlist/supply_detector.spice
.include ../build/netlist/delay_timer.spice
.include ../build/netlist/qualify.spice
.include ../build/netlist/output_stage.spice

.subckt leoset vdd vss en rst_n vref

* Reference, divider and comparator
xcore vdd vss en fall vref above ibs ibr refok threshold_core

* Headroom
xdetector vdd vss ok supply_detector

* Settle and release timers
xsettle vdd vss ibs sclr sdone delay_timer
xrelease vdd vss ibr rclr rdone delay_timer

* Qualification and output latch
xqualify vdd vss en ok sdone rdone above refok sclr rclr fall hold qualify

* Reset driver
xoutput vdd vss hold rst_n output_stage

* Wiring between blocks, at about 0.15 fF/um of met1 or met2
cwire_above above vss 30f $ 200 um, comparator to qualify
cwire_fall fall vss 30f $ 200 um, qualify back to the divider
cwire_ok ok vss 20f $ 130 um, detector to qualify
cwire_hold hold vss 15f $ 100 um, qualify to the output stage
cwire_ibs ibs vss 20f $ 130 um, bias leg to the settle timer
cwire_ibr ibr vss 20f $ 130 um, bias leg to the release timer

.ends leoset
