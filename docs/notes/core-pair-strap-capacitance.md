# Core: pair strapping and the tank's capacitance

**Symptom.** First extraction of the core section (signoff extract, 2026-12-21, extracted): tank_p and
tank_n each had 74.1 fF to vt and 32.2 fF to each other. Every fF on a tank node moves the band
~2.3 MHz, and the tank_p-tank_n part counts twice for the differential mode.

**Cause.** About 43 fF to vt and 18 fF between the tank nodes are the pfet cells' own contact
strips (a bare 14-finger half, extracted: 16.8 fF drain-source, 4.5 fF gate-source, 4.5 fF
drain-gate). The rest was strapping: metal2 plates over the whole drain and source bands ran over
the other terminal's strips and over the gates (~4 fF drain-source and ~2 fF drain-gate a half),
and the far gate bar had a full metal3 bar under the drain's metal4 finger and links over the
drain plate's edge (~1.3 fF drain-gate a half).

**Fix.** Drains and sources go up on via1 + via2 stacks strip by strip to metal3 plates (no metal2
plates); on the far side the gate bar rises only at the two link points, and the 0.5 um links run
0.1 um outside the drain's metal3 plate. Extracted after: 67.9 / 68.0 fF to vt, 28.4 fF between
the tank nodes.
