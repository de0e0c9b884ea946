* coil: pi model of the oscillator's centre-tapped differential coil (250 x 250 um, top metal).
* A model, not a kit device and not a drawn cell: it stays outside the stack's layout.
* Ports: a b ct. Decks wire a = tank_p, b = tank_n, ct = ctap. The substrate side of the model is the
* global ground node 0 (vss in every deck), so the coil has no fourth port.
*
*   a --L1--R1-- ct --L2--R2-- b        L1, L2 coupled by K (halves wound in the same sense)
*   |                          |        differential inductance Lab = 2*lh*(1+k)
*  Cox                        Cox       series R from Q = coil_q at 5 GHz: Rtotal = 2*pi*5 GHz*Lab/coil_q
*   |                          |        each end: oxide C to a substrate node, Rsi || Csi to ground
*  Rsi||Csi                 Rsi||Csi
*
* coil_q is the corner's parameter (10 slow, 11 typical, 12 fast), set by the corner header; this file
* gives it no default, since a .param inside the subcircuit would shadow the corner's value.
.subckt coil a b ct lab=0.98n kc=0.5 f0=5e9
* half inductance: Lab = 2*lh*(1+k) = 0.98 nH with k = 0.5 (centre-tapped octagon, estimate). It was
* 1.2 nH for the schematic; the drawn, extracted stack holds ~0.27 pF more on each tank node and the
* band fell ~9 % (code 6 at 0.85 V, tt: 5.033 GHz schematic, 4.583 GHz extracted, stack bench), so
* the coil was re-centred for the extracted stack: 1.05 nH left the band's top under 5.0 GHz at fast,
* 125 C; 0.98 nH puts it at 5.15 GHz there (vco bench, extracted, 2026-12-21:
* docs/notes/stack-extracted-shift.md)
.param lh={lab/(2*(1+kc))}
* half of the series loss, so that wL/R over the whole coil is coil_q at 5 GHz (about 3.4 Ohm at Q = 11)
.param rh={3.14159265*f0*lab/coil_q}
L1 a n1 {lh}
R1 n1 ct {rh}
L2 ct n2 {lh}
R2 n2 b {rh}
K1 L1 L2 {kc}
* winding-to-winding capacitance across the ports, estimate for a 250 um octagon
Cab a b 5f
* oxide under each half of the track, estimate 40 fF a side (about 3 turns x 10 um wide over field oxide)
Coxa a sa 40f
Coxb b sb 40f
* substrate under the coil: spreading resistance to the ground ring and silicon capacitance, estimates
Rsia sa 0 150
Csia sa 0 10f
Rsib sb 0 150
Csib sb 0 10f
.ends coil
