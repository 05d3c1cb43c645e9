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

* Mux-scan D flip-flop, positive edge: Q = SCD when SCE else D, taken at CLK rising.
* Master-slave with transmission gates and clocked (tristate) feedback, as the field's static
* flip-flops are: the data path is a mux-inverter, a transmission gate into the master node and one
* into the slave node; each latch holds through a clocked inverter that is off while its gate writes,
* so no device ever fights another (no ratioed sizing, safe at ss).  Every input pin drives gates
* only: the mux-inverter takes D, SCD and SCE (and SCE's inverter), two inverters make both clock
* phases from CLK, so CLK loads two gates and the internal phases keep their edges whatever the
* clock's transition.  Q comes from its own inverter, so a load on Q never disturbs the stored state.
*   SCEN = !SCE;  MX = !((D & SCEN) | (SCD & SCE));  CKN = !CLK, CKP = !CKN
*   master: MX -> M through a gate open while CLK = 0; MB = !M; M held from MB while CLK = 1
*   slave:  MB -> S through a gate open while CLK = 1; SB = !S;  S held from SB while CLK = 0
*   Q = !SB  (= S = the value of MB when CLK rose = D or SCD)
* Sizing: nfets 0.42 (the narrowest the combined models simulate), every pfet 0.65: pfets of one width
* leave no width step in the diffusion strips (a step beside a contact costs 0.06 um, licon.5a; beside
* a bare node it breaks poly.7), which takes the cell from 20 to 19 sites; the passing and holding
* pfets gain drive, the clock phases load.  Q two fingers of 0.42 / 0.65, a drive near inv_1's.
.subckt uca12t_sdff_1 CLK D SCD SCE Q VPWR VGND VPB VNB
* clock phases
XMN1 CKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN2 CKP CKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 CKP CKN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* scan select: SCEN = !SCE
XMN3 SCEN SCE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 SCEN SCE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* mux-inverter: MX = !(D SCEN + SCD SCE)
XMN4 MX D N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 N1 SCEN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 MX SCD N2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 N2 SCE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 MX D P1 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP5 P1 SCE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP6 MX SCD P2 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP7 P2 SCEN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* master: gate MX -> M open while CLK = 0, MB = !M, clocked feedback MB -> M while CLK = 1
XMN8 M CKN MX VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 M CKP MX VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN9 MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 MB M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN10 M CKP N3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 N3 MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP10 M CKN P3 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP11 P3 MB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* slave: gate MB -> S open while CLK = 1, SB = !S, clocked feedback SB -> S while CLK = 0
XMN12 S CKP MB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP12 S CKN MB VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN13 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP13 SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN14 S CKN N4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN15 N4 SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP14 S CKP P4 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP15 P4 SB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* output: Q = !SB, two fingers
XMN16 Q SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN17 Q SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP16 Q SB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP17 Q SB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ends uca12t_sdff_1

* Enable D flip-flop, positive edge: Q = D when DE else Q, taken at CLK rising.
* The mux-scan flip-flop's master-slave core (see uca12t_sdff_1: transmission gates, clocked
* feedback, two clock phases, Q from its own inverter) behind a mux-inverter whose second input is
* the slave node S (= Q), so the cell holds when DE = 0 without reading its output pin: a load or
* noise on Q cannot reach the next state.  S only sees two more gates.
*   DEN = !DE;  MX = !((D & DE) | (S & DEN));  the rest as uca12t_sdff_1
.subckt uca12t_edff_1 CLK D DE Q VPWR VGND VPB VNB
* clock phases
XMN1 CKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN2 CKP CKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 CKP CKN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* enable select: DEN = !DE
XMN3 DEN DE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 DEN DE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* mux-inverter: MX = !(D DE + S DEN)
XMN4 MX D N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 N1 DE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 MX S N2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 N2 DEN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 MX D P1 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP5 P1 DEN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP6 MX S P2 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP7 P2 DE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* master: gate MX -> M open while CLK = 0, MB = !M, clocked feedback MB -> M while CLK = 1
XMN8 M CKN MX VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 M CKP MX VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN9 MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 MB M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN10 M CKP N3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 N3 MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP10 M CKN P3 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP11 P3 MB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* slave: gate MB -> S open while CLK = 1, SB = !S, clocked feedback SB -> S while CLK = 0
XMN12 S CKP MB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP12 S CKN MB VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN13 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP13 SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN14 S CKN N4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN15 N4 SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP14 S CKP P4 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP15 P4 SB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* output: Q = !SB, two fingers
XMN16 Q SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN17 Q SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP16 Q SB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP17 Q SB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ends uca12t_edff_1

* Tie cell, as the kit's conb_1: HI = 1, LO = 0, each output reached through a device, no gate tied
* to a rail.  Two transistors, cross-coupled: the pfet pulls HI to VPWR while its gate sits on LO, the
* nfet pulls LO to VGND while its gate sits on HI.  The only stable state is HI = 1, LO = 0: from any
* other, the drain junctions' leakage (HI's to the nwell, LO's to the substrate) pushes the pair
* there.  A gate input that HI or LO drives sees a device's channel, not a rail (ESD on the gate).
* The pfet at 0.65 holds HI within 10 % of VPWR while sourcing 10 uA at ss (5 %; at 0.42: 8.6 %).
.subckt uca12t_conb_1 HI LO VPWR VGND VPB VNB
XMP1 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN1 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends uca12t_conb_1
