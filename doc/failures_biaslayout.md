# Failures met on the bias reference layout

- **Gate row of a long, narrow NMOS.** Magic's generator draws the gate contact row of M3 (0.15 um by 8 um) on Metal1 along the whole gate, and its ends come 0.16 um from the source and drain pads (M1.b). The pads themselves, 0.3 um by 0.21 um on Metal1 and 0.2 um by 0.29 um on Metal2, are under the minimum areas (M1.d, M2.d). Fix: `polycov 50 viagate 50` keeps the contact row and its via to the middle half of the gate, and both pads are lengthened away from the gate row.
- **Notch at a finger gate row.** The Metal2 gate row that the generator draws over M2's eight fingers has a bump at every via. A strap that started 0.1 um past the last bump left a 0.115 um notch (M2.b). Fix: the strap starts on the last bump.
- **N-well tie contacts at the strip's end.** Magic puts the cuts flush with the end of an nsc strip, so Metal1 ending with it has no end enclosure (M1.c1). Fix: the nsc strip stops 0.1 um short of its Metal1.
