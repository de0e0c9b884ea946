# Benches: the kit's paths in the decks

**Seen:** design review (smaller points): the block benches carried an absolute kit path in their
`.lib` lines. Commit 977cd1b named the kit's files relative to a `sky130A` folder instead, in the
`.lib` lines and in the standard-cell `.include` lines. The pfd bench (`.lib` only) ran after it at
tt; the sign-off run of commit a50304a (clean clone, 2026-12-21) then refused every row of the vwin
bench: ".include in benches/vwin.sp: there is no file sky130A/libs.ref/sky130_fd_sc_hd/spice/
sky130_fd_sc_hd.spice".

**Cause:** the sign-off tool replaces a deck's `.lib` of the kit's models by the corner's own
whatever its path, but reads an `.include` as a file of the project (relative to its root) and
refuses one that is not there; the absolute path of the kit's standard-cell netlist was the form
it recognised and gave its own cells for.

**Fix:** the `.lib` lines stay relative (`.lib sky130A/libs.tech/combined/sky130.lib.spice tt`;
`make probes` links `$PDK_ROOT/sky130A` into its run folder); the standard-cell `.include` lines
went back to the kit's absolute path, the one form that both the sign-off tool and a plain ngspice
run accept. The vwin bench ran again at tt after the change.
