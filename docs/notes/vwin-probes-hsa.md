# vwin: hand-run decks disagreed with signoff sim

**Seen:** the bench's own run folder, tt, 27 °C, 2026-12-21: `ngspice -b run.sp` by hand gave the
four switchings at 10.2, 24.7, 41.2 and 55.8 µs (3130 time points); `signoff sim` on the same
run.sp gave a vhi edge at 11.3 µs and no vlo edge (3136 points). Earlier design probes run by hand
had started the reference at every corner.

**Cause:** signoff runs ngspice with its own start-up file (`build/<out>/spice/.spiceinit`:
`set ngbehavior=hsa`, `set ng_nomodcheck`, `set numdgt=10`, one thread), under which the kit's
`.option scale=1.0u` is applied to instance geometry; the transient then differs from a plain run.
The start-up of the first design only worked in the plain run (docs/notes/vwin-startup.md).

**Fix:** every probe of the cell since then runs with `SPICE_USERINIT_DIR` pointing at that folder,
and the figures in the notes come from `signoff sim` or from probes run so.
