# bank: n side loaded more than p side (bb under XCI2 and the n bus)

Failure (extracted, `signoff extract`, 2026-12-21): in the first drawing 
tank_n carried 82.59 fF and tank_p 79.81 fF; in the next drawing, whose buses no longer crossed the
resistors, t2g carried 28.83 fF and t1g 26.99 fF.

Cause: only the n half is crossed by lines from the south strip. The bb columns (metal3) rose
through the n resistor block under the tank_n bus, which then ran over the resistors to XCI at the
west edge (2.5 fF on tank_n); then the top bb line (metal2) ran under XCI2's plate edge (1.3 fF on
t2g) and the t2g stub (metal4) over the bb columns (0.4 fF).

Fix: zone order resistors - injection caps - bank, so that the buses end on XCI's top plates and
cross no bb column (and are 23 um shorter); t1g/t2g leave on metal4 over the resistors; bb lines
lowered below a vss rail that keeps 0.5 um from XCI2's plate; the bb columns change to metal1 where
they pass under the t2g stub. Now (extracted, the final section drawn alone) tank_n 74.87 / tank_p 73.66 fF and t2g 27.08
/ t1g 26.47 fF: what remains is the four gate lines crossing under the n bus (0.13-0.19 fF each) and
the stub crossing.
