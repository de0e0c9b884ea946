# stackrun: a band-code step inside one transient takes up to ~40 ns to settle

**Seen:** `benches/stackrun.py` at tt (27 C, schematic, stack of commit f5d19a1; run-folder deck
`gray`), vctrl 0.35 V, the code stepped through all 16 codes in Gray order with 20 ns plateaus. A
bit that opens settled within ~5 ns for bit 0; a closing bit took far longer: 2 -> 6 (bit 2 closes)
read +262 MHz at 6 ns and +1.8 MHz at 10 ns, 4 -> 12 (bit 3 closes) +505 MHz at 10 ns and +224 MHz at
15 ns, so that plateau (15-20 ns) read 4.597 GHz drifting by 20 MHz across its window.

**Cause:** a bank switch's drains are held high through 28.8 kOhm while it is open; when its gate
rises the switch stays off until the drains have fallen to about vdd - Vt through those resistors
into the bit's MIM (m x 51 fF a side), ~12 ns per time constant for bit 3.

**Fix (bench use, not a design change):** the vco and ilfd benches run one transient a code and
step only vctrl inside it. `StackRun.code_steps` (the search's table, code stepped at a fixed
vctrl) needs plateaus of 40 ns or more after a step that closes bit 2 or bit 3; its caller sizes them.
