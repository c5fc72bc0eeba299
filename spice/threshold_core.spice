* Threshold core

.include ../build/netlist/bandgap.spice
.include ../build/netlist/bandgap_amp.spice
.include ../build/netlist/bandgap_startup.spice
.include ../build/netlist/reference_check.spice
.include ../build/netlist/divider.spice
.include ../build/netlist/comparator.spice

.subckt threshold_core vdd vss en fall vref above ibs ibr refok

* Banba reference with its amplifier and start-up
xcore vdd vss vg va vb vq ta tb vref ibc ibs ibr ibn bandgap
xamp vdd vss ta tb vg ibn bandgap_amp
xstart vdd vss en refok va vg bandgap_startup

* Reference check on the drop across R1, tail from the amplifier's bias
xcheck vdd vss en vb vq ibn refok reference_check

* Supply divider and comparator
xdivider vdd vss en fall tap divider
xcomparator vdd vss en ibc vref tap above comparator

.ends threshold_core
