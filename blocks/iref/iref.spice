* iref: 1.8 V nanoamp current reference (SKY130), schematic netlist, hand-written.
* Pins:  VDD VSS        supply
*        IREF           output, current SOURCED out of the pin (pfet, cascoded): I_P + I_C/8, ~10 nA
*        IPTAT          output, current SOURCED out of the pin (pfet, cascoded): pure PTAT copy I_P, ~8 nA
*                       (for the ladder current of the distributor); both want the pin at 0.2..1.2 V.
* Groups and intended kit cells: see blocks/iref/README.md.  Units: .option scale=1.0u (um).
* Every device is written as drawn (finger width and count of the layout, blocks/iref/layout_plan.tcl), so
* the schematic and the extracted view simulate the same model bins (a W=4 N2 against 2 x W=2 N1 fingers
* moved I_REF by +4 % and iref_drift by +0.2 %). Parallel fingers are separate instances (XN2, XN2_2 .. XN2_16),
* not m=: ngspice draws one mismatch sample per instance, so m=16 gave N2 the mismatch of one finger
* (iref_mc 4.0 % with m=, 2.4 % on the extracted view whose fingers are separate devices).
.subckt iref VDD VSS IREF IPTAT
* ---- PTAT core (beta multiplier, K = 8): I_P = U_T ln K / R1 --------------------------------
* nfet core mirror, unit 4/8 drawn as 2 fingers 2/8: N1 diode (x1), N2 (x8); extra copies NB (vcp bias),
* NT (CTAT-loop tail) share gate a and source VSS; N2's source is s (on R1), so N2 is its own group.
* NS (start-up sense, gate a, W/L 8 as 4 fingers 2/1: not a precision copy) pulls st down once the core runs;
* small fingers keep its drain junction on st small: with 4 x 8/8 the junction leakage held st low at ss 85 C
* and the 10 ms ramp stayed at zero current (full-set start-up run, 2026-12-16).
XN1  a    a    VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XN1_2  a    a    VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XN2  x2   a    s    VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XN2_2  x2   a    s    VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XN2_3  x2   a    s    VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XN2_4  x2   a    s    VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XN2_5  x2   a    s    VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XN2_6  x2   a    s    VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XN2_7  x2   a    s    VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XN2_8  x2   a    s    VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XN2_9  x2   a    s    VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XN2_10  x2   a    s    VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XN2_11  x2   a    s    VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XN2_12  x2   a    s    VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XN2_13  x2   a    s    VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XN2_14  x2   a    s    VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XN2_15  x2   a    s    VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XN2_16  x2   a    s    VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XNB  vcp  a    VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XNB_2  vcp  a    VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XNT  pg   a    VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XNT_2  pg   a    VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XNS  st   a    VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XNS_2  st   a    VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XNS_3  st   a    VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XNS_4  st   a    VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
* R1: res_xhigh_po w=0.35, 14 units of l=100 in series (r1chain, ~8 Mohm)
XR1  s    VSS  VSS r1chain
* nfet cascode on N2 (gate vcn), unit 4/4 x2 (4 fingers 2/4)
XN2C b    vcn  x2   VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XN2C_2 b    vcn  x2   VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XN2C_3 b    vcn  x2   VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XN2C_4 b    vcn  x2   VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
* pfet mirror, unit 4/16 (2 fingers 2/16), gate b, source VDD: P1 (to a), P2 (diode side, b), PN (vcn bias), P4 (pnp bias),
* P3 (IREF PTAT part), P7 (IPTAT)
XP1  p1   b    VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1
XP1_2  p1   b    VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1
XP2  p2   b    VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1
XP2_2  p2   b    VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1
XPN  pn   b    VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1
XPN_2  pn   b    VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1
XP4  g    b    VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1
XP4_2  g    b    VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1
XP3  p3   b    VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1
XP3_2  p3   b    VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1
XP7  p7   b    VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1
XP7_2  p7   b    VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1
* pfet cascodes, unit 4/4 x2 (4 fingers 2/4), gate vcp (wide-swing: P2's gate b taken from P2C's drain)
XP1C a    vcp  p1   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XP1C_2 a    vcp  p1   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XP1C_3 a    vcp  p1   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XP1C_4 a    vcp  p1   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XP2C b    vcp  p2   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XP2C_2 b    vcp  p2   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XP2C_3 b    vcp  p2   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XP2C_4 b    vcp  p2   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XPNC vcn  vcp  pn   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XPNC_2 vcn  vcp  pn   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XPNC_3 vcn  vcp  pn   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XPNC_4 vcn  vcp  pn   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XP3C IREF vcp  p3   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XP3C_2 IREF vcp  p3   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XP3C_3 IREF vcp  p3   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XP3C_4 IREF vcp  p3   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XP6C IREF vcp  p6   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XP6C_2 IREF vcp  p6   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XP6C_3 IREF vcp  p6   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XP6C_4 IREF vcp  p6   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XP7C IPTAT vcp p7   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XP7C_2 IPTAT vcp p7   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XP7C_3 IPTAT vcp p7   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XP7C_4 IPTAT vcp p7   VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
* cascode bias diodes: vcp = VDD - Vsg(PB), PB pfet 0.42/20 fed by NB; vcn = Vgs(NCB), NCB nfet 0.42/20 fed by PN
XPB1 pb   vcp  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
XPB2 vcp  vcp  pb   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
XNCB1 vcn vcn  nb   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20 nf=1
XNCB2 nb  vcn  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20 nf=1
* ---- CTAT branch: I_C = V_R2 / R2, V_R2 = Vbe + Vgs(MD) - Vgs(MF) ~ Vbe ------------------------
* pnp biased by P4 through diode nfet MD; follower MF (= MD) puts ~Vbe on R2 (MD, MF 4/8 as 4 fingers 1/8)
XMD  g    g    e    VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1
XMD_2  g    g    e    VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1
XMD_3  g    g    e    VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1
XMD_4  g    g    e    VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1
XMF  c    g    r2   VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1
XMF_2  c    g    r2   VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1
XMF_3  c    g    r2   VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1
XMF_4  c    g    r2   VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1
XQ1  VSS  VSS  e    sky130_fd_pr__pnp_05v5_W0p68L0p68
* R2: res_xhigh_po w=0.35, 54 units of l=100 in series (r2chain, ~31 Mohm); R1: 14 units (r1chain).
* I_C (~19 nA) runs through P5 = 8 x P6, so IREF takes I_C/8: half the R2 of a 4:1 split (area), +9 nA idd.
* 54 units centre the I/T parabola over both views (the extracted view adds junction leakage at 85 C).
XR2  r2   VSS  VSS r2chain
* low-headroom load for MF: P5 (4/8 x8, P6 4/8 x1) drain c, gate pg; level shift NL (nfet follower, gate c,
* source pg, tail NT) so c = pg + Vgs(NL) sits ~0.2-0.3 V under VDD instead of a pfet diode drop
XP5  c    pg   VDD  VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1
XP5_2  c    pg   VDD  VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1
XP5_3  c    pg   VDD  VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1
XP5_4  c    pg   VDD  VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1
XP5_5  c    pg   VDD  VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1
XP5_6  c    pg   VDD  VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1
XP5_7  c    pg   VDD  VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1
XP5_8  c    pg   VDD  VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1
XP6  p6   pg   VDD  VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1
* loop compensation: CC (MIM, ~1 pF) from c to VDD makes c the dominant pole of the c-NL-pg-P5 loop
XCC  VDD  c    sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
XNL  VDD  c    pg   VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XNL_2  VDD  c    pg   VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XNL_3  VDD  c    pg   VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XNL_4  VDD  c    pg   VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XNL_5  VDD  c    pg   VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XNL_6  VDD  c    pg   VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XNL_7  VDD  c    pg   VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XNL_8  VDD  c    pg   VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
* ---- start-up: leakage pull-up PU (pfet off, gate VDD) + MIM kick CK hold st high while the core is off;
* injectors pull the core on: NI1 pulls b (pfet gates) and NI3 pulls vcp to VSS, NI2 lifts vcn from VDD; sense NS (32/8) pulls st to VSS once running.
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

* r2chain: 54 x res_xhigh_po_0p35 l=100 in series (ends t0, t54; body on sub)
.subckt r2chain t0 t54 sub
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
XR54 n53 t54 sub sky130_fd_pr__res_xhigh_po_0p35 l=100
.ends r2chain
