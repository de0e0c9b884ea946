* pfd: dynamic tri-state phase-frequency detector of ebepll.
* Two precharged (TSPC-style) dynamic registers: a rising edge of ref sets up, of fb sets dn; when
* both are set, their AND clears both. The reset pulse (up and dn both high) is the delay of the
* loop yb1 -> NAND -> rst -> x -> yb, sized to 150-300 ps at every corner (schematic, benches/pfd.sp:
* 166 ps fast, 208 ps tt, 263 ps slow, 278 ps ss at -40 C) so the pump's switches turn fully on and
* there is no dead zone. No RC delay: res_high_po and MIM both rise ~15 % at slow and fall ~14 % at
* fast (kit corner probe, schematic), an RC spread of 1.8:1 against these gates' 1.7:1.
* en low holds the reset statically: up = dn = 0, upb = dnb = 1.
* Each output pair (up/upb, dn/dnb) leaves through two stages of equal delay (pass gate + inverter,
* inverter + inverter) so the complements cross within ~20 ps for the pump's switch pairs
* (schematic, benches/pfd.sp: within 10 ps at tt, slow, fast).
* Ports: vddd vss ref fb en up upb dn dnb

* One register and its output pair. Dynamic nodes: x (precharged while ck is low, cleared by rst)
* and yb (discharged on ck rising while x is high, recharged when x is cleared). Both are refreshed
* every reference cycle, so no node floats longer than one period (6.7 ns).
.subckt pfd_reg vddd vss ck rst enb q qb yb1
* ports: supply, ground, clock (ref or fb), reset, enable bar, output, complement, reset tap
* precharge of x: three series pfets (enable, reset, clock); off whenever rst or enb is high, so
* the clear below never fights them; 1 um each is ample, x has half a period to charge
Xpen n1 enb vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprs n2 rst n1 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpck x ck n2 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clear of x: on the reset path, 1.5 um pulls x (~5 fF) low in ~25 ps
Xnrs x rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* static clear while disabled: minimum width, not timing-critical
Xnen x enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* yb pull-up when x is cleared: on the reset path, 3 um against yb's ~10 fF (ends the pulse)
Xpy yb x vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* yb pull-down on the ck edge: ck (late input) on top next to yb; 2 um each gives a sharp yb fall
Xnck yb ck ny vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnx ny x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* q = not yb through an always-on pass gate and an inverter (matches the two inverters to qb)
Xtgn yb vddd ya vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtgp yb vss ya vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output inverter to q: 4/2 um drives ~17 fF (pump switch gates, lockdet, 60 um of wire)
Xpq q ya vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xnq q ya vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* qb = yb through two inverters. The first also feeds the reset NAND (yb1 leaves the register);
* its 3 um pfet speeds yb1's rise so qb falls with q's rise (skew < 10 ps); the second as q's
Xpb1 yb1 yb vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnb1 yb1 yb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpqb qb yb1 vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xnqb qb yb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pfd_reg

.subckt pfd vddd vss ref fb en up upb dn dnb
Xru vddd vss ref rst enb up upb yb1_u pfd_reg
Xrd vddd vss fb rst enb dn dnb yb1_d pfd_reg
* enb = not en: a static control, minimum inverter
Xpe enb en vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xne enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset: rst = AND of the two registers' yb1 nodes (yb1 = not yb, the sharp internal copy of
* the output), so rst does not wait on the loaded outputs. NAND then inverter; sharp inputs keep the
* gate's delay the same whether the edges arrive together or apart (a linear transfer through zero)
Xpa1 ab yb1_u vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpa2 ab yb1_d vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xna1 ab yb1_u na vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xna2 na yb1_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* rst driver: 2/1 um into four gates (1 and 1.5 um) plus ~20 um of wire; its size trims the pulse
Xpr rst ab vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnr rst ab vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* rst runs between the two registers: ~20 um at 0.15 fF/um
cw_rst rst vss 3f
.ends pfd
