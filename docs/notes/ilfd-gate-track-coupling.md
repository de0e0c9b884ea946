# ilfd: gate tracks coupled in antiphase

Symptom: extraction of the ilfd section (signoff extract, 2026-12-21, extracted): 12.6 fF between g1p and
g1n, 12.6 fF between g2p and g2n, each ~9 % of a gate net's load (the coupling MIM feeds ~0.14 pF
of gates), and 7.5 fF between the tail gates t1g and t2g.

Cause: the four gate nets cross both stages on m2 tracks 0.4 um apart in the order g1p g1n g2p
g2n (each pair's two gates side by side, in antiphase) over the whole width (127 um, from the
coupling MIMs' outer edges), and t1g/t2g ran 0.4 um apart for ~100 um.

Fix: tracks 1.1 um apart in the order g1p g2p g1n g2n (neighbours in quadrature), tapped from the
coupling MIMs' inner edges so that they span the cores only (83 um); t1g and t2g 2 um apart.
Extracted after the fix: g1p-g1n 2.4 fF, g2p-g2n 2.1 fF, t1g-t2g 3.8 fF; the largest neighbour
coupling left is g1n-g2n 8.9 fF (quadrature).
