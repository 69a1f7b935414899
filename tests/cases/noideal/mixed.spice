* DELIBERATE TEST BUG (tests/suites/flow_harness.tcl, case noideal_names_each_element): a hand-written netlist
* whose subckts hold, besides sky130_fd_pr devices and instances of their own subckts, one element of each
* kind flow/noideal.tcl must name. Not a design netlist.
.subckt blk VDD VSS A B
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XI1 A B VSS leaf
c1 A VSS
+ 1p
E1 B VSS A VSS 2
XU1 A B nowhere_defined
Dd1 A VDD dmod $ an inline comment
.include other.spice
.ends blk
.subckt leaf P Q S
XR1 P Q S sky130_fd_pr__res_xhigh_po_0p35 l=10
Mm1 P Q S S nmos_model W=1 L=1
.ends leaf
.subckt unused X Y
Ix X Y 1n
.ends unused
