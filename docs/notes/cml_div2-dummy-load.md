# cml_div2: the unbiased dummy loaded its inputs half as much as the divider

**Seen:** input load per side at 2.45 GHz with a 0.2 V peak drive, from the fundamental of the input
current in a transient (schematic, tt; a run-folder deck driving a biased hi cell and a cell with
ibias at vss from ideal sources): hi 27.0 fF, dummy 14.8 fF. The dummy sits on the ILFD's Q phases
and must load them as hi loads the I phases.

**Cause:** with no bias current the clock-gate bias rises to vddd and the tails are off, so the clock
pair's sources float up to about a threshold below its gates: little channel charge, little gate
capacitance, while the biased clock pair conducts.

**Fix:** an nfet_01v8 2/1 capacitor from each clock gate to the ibias node. In the dummy its gate is
at vddd and its channel at 0 V, strongly inverted: the dummy goes from 14.2 to 26.3 fF; in hi its
gate is ≈ 0.43 V above the ibias node, below threshold, and hi goes only from 23.0 to 26.6 fF (tt,
0.2 V peak, the committed cell with and without the two capacitors). After the fix (same deck,
the committed cell) hi and dummy agree within 1.9 fF (7 %) at tt, slow and fast
with 0.15 and 0.3 V peak drive (hi 26.1–27.7 fF, dummy 25.8–27.6 fF), and the dummy draws under 0.1 µA.

**Cost:** in lo (vcg ≈ 1.46 V, ibias node ≈ 0.68 V) the capacitor is on, so lo's clock input is
33.2 fF instead of 24.6 fF (small-signal .ac at 1.2 GHz, tt). That load is on hi's qp/qn and is in every chain run.
