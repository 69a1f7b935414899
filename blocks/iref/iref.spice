* iref: 1.8 V nanoamp current reference (SKY130), schematic netlist, hand-written.
* Pins:  VDD VSS        supply
*        IREF           output, current SOURCED out of the pin (pfet, cascoded): I_P + I_C/4, ~10 nA
*        IPTAT          output, current SOURCED out of the pin (pfet, cascoded): pure PTAT copy I_P, ~8 nA
*                       (for the ladder current of the distributor); both want the pin at 0.2..1.2 V.
* Groups and intended kit cells: see blocks/iref/README.md.  Units: .option scale=1.0u (um).
.subckt iref VDD VSS IREF IPTAT
* ---- PTAT core (beta multiplier, K = 8): I_P = U_T ln K / R1 --------------------------------
* nfet core mirror, unit 4/8: N1 diode (x1), N2 (x8); extra copies NB (vcp bias), NT (CTAT-loop tail),
* NS (start-up sense, x8) share gate a and source VSS... N2's source is s (on R1), so N2 is its own group.
XN1  a    a    VSS  VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XN2  x2   a    s    VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 m=8
XNB  vcp  a    VSS  VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XNT  pg   a    VSS  VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XNS  st   a    VSS  VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 m=8
* R1: res_xhigh_po w=0.35, 14 units of l=100 in series (r1chain, ~8 Mohm)
XR1  s    VSS  VSS r1chain
* nfet cascode on N2 (gate vcn), unit 4/4 x2
XN2C b    vcn  x2   VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 m=2
* pfet mirror, unit 4/16, gate b, source VDD: P1 (to a), P2 (diode side, b), PN (vcn bias), P4 (pnp bias),
* P3 (IREF PTAT part), P7 (IPTAT)
XP1  p1   b    VDD  VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1
XP2  p2   b    VDD  VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1
XPN  pn   b    VDD  VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1
XP4  g    b    VDD  VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1
XP3  p3   b    VDD  VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1
XP7  p7   b    VDD  VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1
* pfet cascodes, unit 4/4, gate vcp (wide-swing: P2's gate b taken from P2C's drain)
XP1C a    vcp  p1   VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 m=2
XP2C b    vcp  p2   VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 m=2
XPNC vcn  vcp  pn   VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 m=2
XP3C IREF vcp  p3   VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 m=2
XP6C IREF vcp  p6   VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 m=2
XP7C IPTAT vcp p7   VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 m=2
* cascode bias diodes: vcp = VDD - Vsg(PB), PB pfet 0.42/20 fed by NB; vcn = Vgs(NCB), NCB nfet 0.42/20 fed by PN
XPB1 pb   vcp  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
XPB2 vcp  vcp  pb   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
XNCB1 vcn vcn  nb   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20 nf=1
XNCB2 nb  vcn  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20 nf=1
* ---- CTAT branch: I_C = V_R2 / R2, V_R2 = Vbe + Vgs(MD) - Vgs(MF) ~ Vbe ------------------------
* pnp biased by P4 through diode nfet MD; follower MF (= MD) puts ~Vbe on R2
XMD  g    g    e    VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XMF  c    g    r2   VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
XQ1  VSS  VSS  e    sky130_fd_pr__pnp_05v5_W0p68L0p68
* R2: res_xhigh_po w=0.35, 111 units of l=100 in series (r2chain); R1: 14 units (r1chain)
XR2  r2   VSS  VSS r2chain
* low-headroom load for MF: P5 (4/8 x4, P6 4/8 x1) drain c, gate pg; level shift NL (nfet follower, gate c,
* source pg, tail NT) so c = pg + Vgs(NL) sits ~0.2-0.3 V under VDD instead of a pfet diode drop
XP5  c    pg   VDD  VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 m=4
XP6  p6   pg   VDD  VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1
* loop compensation: CC (MIM, ~1 pF) from c to VDD makes c the dominant pole of the c-NL-pg-P5 loop
XCC  VDD  c    sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
XNL  VDD  c    pg   VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 m=4
* ---- start-up: leakage pull-up PU (pfet off, gate VDD) + MIM kick CK hold st high while the core is off;
* injectors pull the core on: NI1 pulls b (pfet gates) and NI3 pulls vcp to VSS, NI2 lifts vcn from VDD; sense NS (x8 N1 copy) pulls st to VSS once running.
XPU  st   VDD  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XCK  VDD  st   sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1
XNI1 b    st   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
XNI3 vcp  st   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
XNI2 VDD  st   vcn  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
.ends iref

* R1 chain:
* r1chain: 14 x res_xhigh_po_0p35 l=100 in series (ends t0, t14; body on sub)
.subckt r1chain t0 t14 sub
XR1 t0 n1 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR2 n1 n2 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR3 n2 n3 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR4 n3 n4 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR5 n4 n5 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR6 n5 n6 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR7 n6 n7 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR8 n7 n8 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR9 n8 n9 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR10 n9 n10 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR11 n10 n11 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR12 n11 n12 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR13 n12 n13 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR14 n13 t14 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
.ends r1chain

* r2chain: 111 x res_xhigh_po_0p35 l=100 in series (ends t0, t111; body on sub)
.subckt r2chain t0 t111 sub
XR1 t0 n1 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR2 n1 n2 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR3 n2 n3 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR4 n3 n4 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR5 n4 n5 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR6 n5 n6 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR7 n6 n7 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR8 n7 n8 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR9 n8 n9 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR10 n9 n10 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR11 n10 n11 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR12 n11 n12 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR13 n12 n13 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR14 n13 n14 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR15 n14 n15 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR16 n15 n16 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR17 n16 n17 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR18 n17 n18 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR19 n18 n19 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR20 n19 n20 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR21 n20 n21 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR22 n21 n22 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR23 n22 n23 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR24 n23 n24 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR25 n24 n25 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR26 n25 n26 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR27 n26 n27 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR28 n27 n28 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR29 n28 n29 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR30 n29 n30 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR31 n30 n31 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR32 n31 n32 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR33 n32 n33 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR34 n33 n34 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR35 n34 n35 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR36 n35 n36 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR37 n36 n37 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR38 n37 n38 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR39 n38 n39 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR40 n39 n40 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR41 n40 n41 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR42 n41 n42 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR43 n42 n43 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR44 n43 n44 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR45 n44 n45 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR46 n45 n46 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR47 n46 n47 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR48 n47 n48 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR49 n48 n49 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR50 n49 n50 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR51 n50 n51 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR52 n51 n52 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR53 n52 n53 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR54 n53 n54 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR55 n54 n55 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR56 n55 n56 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR57 n56 n57 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR58 n57 n58 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR59 n58 n59 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR60 n59 n60 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR61 n60 n61 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR62 n61 n62 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR63 n62 n63 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR64 n63 n64 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR65 n64 n65 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR66 n65 n66 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR67 n66 n67 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR68 n67 n68 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR69 n68 n69 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR70 n69 n70 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR71 n70 n71 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR72 n71 n72 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR73 n72 n73 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR74 n73 n74 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR75 n74 n75 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR76 n75 n76 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR77 n76 n77 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR78 n77 n78 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR79 n78 n79 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR80 n79 n80 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR81 n80 n81 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR82 n81 n82 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR83 n82 n83 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR84 n83 n84 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR85 n84 n85 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR86 n85 n86 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR87 n86 n87 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR88 n87 n88 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR89 n88 n89 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR90 n89 n90 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR91 n90 n91 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR92 n91 n92 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR93 n92 n93 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR94 n93 n94 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR95 n94 n95 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR96 n95 n96 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR97 n96 n97 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR98 n97 n98 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR99 n98 n99 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR100 n99 n100 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR101 n100 n101 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR102 n101 n102 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR103 n102 n103 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR104 n103 n104 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR105 n104 n105 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR106 n105 n106 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR107 n106 n107 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR108 n107 n108 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR109 n108 n109 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR110 n109 n110 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
XR111 n110 t111 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
.ends r2chain

