# Placement plan of iref (read by blocks/iref/layout_iref.tcl inside magic).
# cells: one kit cell per device group, left to right in one row; map: kit port -> iref net.
namespace eval iref {
    variable gap 3.0
    variable pins {VDD VSS IREF}
    variable cells {
        {inst Xpmb cell iref_pmb gen mirror params {dev pfet w 2 l 16 nf 2 mult 1,1,1,1 diode 1}
         map {G b D1 a D2 IREF D3 g S VDD B VDD}}
        {inst Xn1 cell iref_n1 gen pair params {dev nfet w 2 l 8 nf 2 pattern inter}
         map {DA a GA a DB a GB a S VSS B VSS}}
        {inst Xn2 cell iref_n2 gen mirror params {dev nfet w 2 l 8 nf 2 mult 4,4 diode 0}
         map {D0 b D1 b G a S s B VSS}}
        {inst Xr1 cell iref_r1 gen ladder params {N 1 w 0.35 l 20 k 4 subnet VSUB dummynet VSUB}
         map {T0 VSS T1 s VSUB VSS}}
        {inst Xq cell iref_q gen pnparray params {size 0.68 N 2 dummy 1 eu EU en EN base B coll C}
         map {EU g EN g B VSS C VSS}}
    }
    proc lvs_ref {sch instmap} {return [bk::pl_lvsref $sch iref $instmap]}
}
