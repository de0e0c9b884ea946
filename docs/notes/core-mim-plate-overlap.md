# Core: MIM plates counted again as wiring by the extraction

**Observation.** signoff extract of the core section (2026-12-21, extracted) gives 37.8 fF between each tank
node and the gate node of each of its two coupling MIMs (20 x 20 um), and ~75 of the ~90 fF between
va / vvar and vss across the 28 x 28 um decaps, as "wiring", beside the MIM devices themselves.

**Cause.** Magic's extraction takes the metal4 top plate over the metal3 bottom plate as a
metal4-metal3 overlap capacitance (0.098 fF/um2 over the 385 and 762 um2 of the plates) in addition
to the cap_mim_m3_1 device whose model already holds that capacitance (2 fF/um2 and its perimeter).
No wire of the layout causes it: the coupling capacitors in the extracted netlist read ~4.7 % large.

**Fix.** None in the layout. Whoever simulates the extracted netlist should know that the Cw lines
between a MIM's two nets are the MIM again.
