* uca12t: hand-written schematics of the library cells (not extracted from layout).
* Devices are the kit's sky130_fd_pr__nfet_01v8 / pfet_01v8 as subcircuits; W and L in um
* (the kit's combined models set .option scale=1e-6).

* Inverter, drive 1: Y = !A
.subckt uca12t_inv_1 A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends uca12t_inv_1

* Tap cell: ties the nwell to VPWR and the substrate to VGND; no devices.
.subckt uca12t_tap_1 VPWR VGND
.ends uca12t_tap_1

* Fill cell, one site: rails and wells only; no devices.
.subckt uca12t_fill_1 VPWR VGND VPB VNB
.ends uca12t_fill_1

* Buffer, drive 2: X = A.  The library's input driver: uca12t_fa16_1's Liberty holds for inputs
* driven by it (or stronger).  First stage small (it only drives the second stage's gates); second
* stage two inv_1 in parallel, the drive of the kit's buf_2.
.subckt uca12t_buf_2 A X VPWR VGND VPB VNB
XMN1 XB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 XB A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN2 X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP3 X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends uca12t_buf_2

* Mirror full adder, 28 transistors: the static CMOS reference.
*   COUTN = !(A B + CIN (A + B)),  SUMN = !(A B CIN + COUTN (A + B + CIN)),  COUT = !COUTN, SUM = !SUMN.
* The p network mirrors the n network (same series/parallel structure), so both share one gate order.
* Every nfet at the narrowest width the combined models simulate (0.42), every pfet 0.65 (about 1.5x,
* for the two- and three-high pull-up stacks), the output inverters too: one width per diffusion strip
* keeps the cell at 16 sites (a wider output stage costs a step in each strip), and a raised-pfet cell
* holds pfets up to 0.68.  Traded: output drive about 0.65x of inv_1's.
.subckt uca12t_fa_1 A B CIN COUT SUM VPWR VGND VPB VNB
* carry: A B in series, CIN in series with A || B
XMN1 I1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 COUTN B I1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 I2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 I2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 COUTN CIN I2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 J1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP2 COUTN B J1 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP3 J2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP4 J2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP5 COUTN CIN J2 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* sum: A B CIN in series, COUTN in series with A || B || CIN
XMN6 K1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 K2 B K1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 SUMN CIN K2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 K3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 K3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 K3 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN12 SUMN COUTN K3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 L1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP7 L2 B L1 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP8 SUMN CIN L2 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP9 L3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP10 L3 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP11 L3 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP12 SUMN COUTN L3 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* output inverters
XMN13 COUT COUTN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP13 COUT COUTN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN14 SUM SUMN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP14 SUM SUMN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ends uca12t_fa_1

* Hybrid full adder, 16 transistors (shared/references/hybrid_fa16_180nm.txt), re-sized for SKY130.
*   BN = !B (inverter Mp1/Mn1);  X = XNOR(A, B): controlled inverter on gate A (Mp2 from BN, Mn2 from B)
*   with restorers Mp3 (gate BN) / Mn3 (gate B) passing A;  XN = !X (inverter Mp6/Mn6);
*   SUM = XNOR(X, CIN): controlled inverter on gate CIN (Mp4 from XN, Mn4 from X) with Mp5 (gate XN) /
*   Mn5 (gate X) passing CIN;  COUT = CIN through Mp7 (gate X) / Mn7 (gate XN) when A != B, and A
*   through Mp8 (gate XN) / Mn8 (gate X) when A == B (the paper's "B or A": A lets the pfets form one
*   diffusion chain and the nfets two, every column's nfet and pfet in line).
* Sizing (a 56-change bench beside fa_1, pre-layout, tt): every device at the narrowest width the combined
* models simulate (0.42), against the paper's strong transmission gates: minimum gates already carry CIN
* to COUT in about 0.15x fa_1's time, and the energy goal (0.9x fa_1 with the input buffers) is the tight
* one, since the inputs charge the outputs through the gates.  Traded back: Mp1 and Mp2 at 0.65, because
* when B falls with A = 0, X rises through Mp2 from BN, which the weak inverter's Mp1 must raise first:
* that is the cell's slowest path.
.subckt uca12t_fa16_1 A B CIN COUT SUM VPWR VGND VPB VNB
* weak inverter: BN = !B
XMN1 BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* XNOR module: controlled inverter on A, restorers passing A
XMN2 X A B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 X A BN VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN3 X B A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 X BN A VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* weak inverter: XN = !X
XMN6 XN X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 XN X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* SUM = XNOR(X, CIN): controlled inverter on CIN, gates passing CIN
XMN4 SUM CIN X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 SUM CIN XN VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN5 SUM X CIN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 SUM XN CIN VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* carry: CIN through Mp7/Mn7 when A != B, A through Mp8/Mn8 when A == B
XMN7 COUT XN CIN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 COUT X CIN VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN8 COUT X A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 COUT XN A VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends uca12t_fa16_1
