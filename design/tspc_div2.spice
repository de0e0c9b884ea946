* tspc_div2: true single-phase clock divide-by-2 of ebepll (rising-edge toggle).
* A Yuan-Svensson positive-edge TSPC flip-flop whose inverted output is fed back as its data, and an
* output inverter. Four uses: two in the feedback chain (625 -> 312.5 -> 156.25 MHz), fb_div2 and
* clk_ref2. Dynamic nodes hold for half a clock: at >= 150 MHz (3.3 ns) leakage is far too slow to
* matter. Budget <= 0.05 mA each.
* Ports: vddd vss clk q
.subckt tspc_div2 vddd vss clk q
* Stage 1 (clk low: a = not d). d is the fed-back output nd.
* 0.84 um PMOS pair in series: pulls a up within ~150 ps at ss, twice the single NMOS below
XP1 n1 nd vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 a clk n1 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.42 um (minimum) NMOS: a only needs to fall while d is high
XN1 a nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Stage 2 (clk low: b precharged high; clk high: b = not a)
* 0.84 um precharge PMOS: recharges b within the clock's low half at 625 MHz, ss corner
XP3 b clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um NMOS stack of two: discharges b in < 100 ps at tt
XN2 b a n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Stage 3 (clk high: nd = not b; clk low: nd holds)
* 1.26 um PMOS, 0.84 um NMOS stack: nd drives stage 1 and the output inverter only
XP4 nd b vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN4 nd clk n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN5 n3 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Output inverter: 1 um / 2 um drives fb (pfd, lockdet, one more tspc_div2 and ~150 um of wire,
* ~40 fF) with ~60 ps edges at tt; also isolates the dynamic node nd from the load
XN6 q nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP6 q nd vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tspc_div2
