# bank: bit inverter metal1 (met1.2, met1.6)

Failure (Magic DRC of the first drawing, 2026-12-21): Magic errors
"Metal1 spacing < 0.14um" and "Metal1 minimum area < 0.083um^2" at the four inverters.

Cause: the output strap (metal1 from the pfet's drain to the nfet's) ran 0.065 um east of the
generator's drain strips, joined to them only over 0.4 um; and each nf = 1 device has a gate contact
at both ends, of which the inverter uses one: the unused pad (0.29 x 0.23 um) is under metal1's
area.

Fix: the strap runs 0.165 um east of the strips and is joined to them over their whole height; the
unused gate pads (pfet south, nfet north) are grown to 0.29 x 0.33 um. 0 errors.
