# Core: first DRC of the section (2026-12-21)

Faults of the first drawing and their fixes, Magic and KLayout (the section drawn alone, 2026-12-21):

- mcon and metal1 width marks at the inner corners of every generator ring drawn with all four of
  `viagl viagr viagt viagb 100`: the corner contacts of two sides overlap. Fix: `viagl viagr` only;
  the rings are tied on their sides (pfets to the vt plate, varactors and resistors on metal1).
- met4.5b: the 3.4 um tank buses came 0.36 um from the MIMs' bottom-plate via3 strips; metal4 wider
  than 3 um needs 0.4 um. Fix: buses 3.3 um, 0.46 um from the strips.
- metal3 slivers and minimum area where ring-tie via stacks fell outside the vt plate and where the
  drain stacks' pads stood 0.04 um out of the drain's metal3 plate. Fix: ties only on the plate,
  drain plate 0.1 um wider.
- metal4 width at the far-gate links' ends. Fix: links end 0.5 um inside the near gate strip,
  which is as wide as they reach.
