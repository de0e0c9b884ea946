# stack: in a noiseless run the divider can sit in its symmetric state

**Seen:** `benches/stack.sp` at ff, 125 C (schematic): the 1 fC kick given to the ring at 0.2 ns had
decayed before the tank grew (the ring does not free-run there), and the divider outputs stayed equal
for the rest of the run although the clock was large enough to divide.

**Cause:** a perfectly symmetric netlist with no noise keeps an exactly symmetric state; in silicon,
noise and mismatch start it.

**Fix:** the bench gives the ring 1 fC every 10 ns up to 30 ns (a stand-in for noise), none inside
the measuring window. Not a design change.
