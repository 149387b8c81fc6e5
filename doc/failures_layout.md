# Failures met in the feed and return redraw

## Congruent feed trees made the lone cell oscillate
The first redraw put both trees of a cell in bands under and over the bypass MIMs, each with its leaf arms nearest the row and its long L1 arm furthest out, so the base tree lay 2 to 6 um below the collector tree level for level. `make returns` gave 23.5 pH between the base and collector feeds (k = 0.58), and `signoff sim signoff/arl_core.toml cell_alone --corner fast` read K = 0.16 with arl_parasitics in the bench (1.62 with the self inductances alone). Taking out single K elements showed that the cell needs both a small base-to-collector term and a small collector-to-return term, and that the sign of each matters: with the base-to-collector term alone removed K fell to 0.59. The trees now keep their levels apart: base arms at 14, 18 and 44.5 um from the row, collector arms at 16, 24 and 58 um, so the long L1 arms lie 13.5 um apart and each shorter collector level sits near a base level whose arms run in alternating directions. The base-to-collector mutual is 9.0 pH and `signoff run signoff/arl_core.toml` reads K = 1.55 at worst (fast). Turning the base tree over (leaf arms outermost) also gave a stable cell, but its long drops put 260 fF of wiring on each base, and its finger spread was 16 to 18 %.

## The model first ignored layer heights
The first version of the partial-inductance model measured the distance between two parallel bars in the plane only, so a TopMetal2 collector arm over a Metal2 base arm counted as touching. Bars are now apart by the height step of their metals in the kit's ITF as well. This took the base-to-collector mutual of the congruent trees from 23.5 pH to 12.2 pH, still enough to leave K at 0.55.

## Parts above the MIMs lengthened the returns
With the DC block, C3, R1 and R2 in a notch at the top edge, over the middle MIMs, every return ran 33 um past its MIM to the landing and the middle ones detoured round the notch: 22 pH a cell against the 15 pH budget. The parts now sit in a 60 um gap in the middle of the row, below and above a Metal5 strip that joins the two halves of each return sheet and shields the base and collector L1 arms from each other where they cross the gap. The sheets land on the core's edge right above the MIMs (11.9 pH and 12.0 pH).

## Stacked bars put Via2 arrays on top of each other
Drawing every Metal2 and Metal3 bar of the base tree as one stack filled each with its own Via2 array, and where two bars met the arrays overlapped: 48 V2.b violations, plus endcap violations where a trunk stopped without a cap. The two metals of a bar are now drawn apart, with one Via2 pad at each node of the tree and none at a port or a device end.

## A square DC block fault cut the base apart
Redrawn as a 10 um square, the fault's C1 left both its plates short of their straps, so the base split into three nets. The fault now narrows C1 to 10 um, and the C3 bridge runs under C1's plate to the base tab, so only the input strap is left open; `signoff extract` then reports just the two lost top plates.

## The DC block coupled to the collector trunk
The 25 um square C1 reached within 2 um of the collector trunk's TopMetal2, and cell B read 1.52 fF from base to collector. C1 is now 30 um by 20.8 um and sits under the base L1 arm, away from the collector tree, and each collector riser sits 0.2 um further from its base line: 0.88 fF (A) and 0.92 fF (B).

## The two cells' collectors faced each other along the row
Where the cells meet in the row, a finger of cell A and one of cell B turn their collectors to each other, and their stacks up to TopMetal2 stood 2.1 um apart over 4 um: 5.9 fF from out_a to out_b in the extraction. The upper stacks now sit on their own cell's side of the row and face each other over 1.2 um only, which gives 2.3 fF. The collector stack then holds one TopVia2 cut, so each finger's feed takes 1.1 ohm more (0.82 ohm port-referred).

## Open: the wide base tree loads the base
Meeting 1 ohm of port R takes about 1500 um2 of Metal2 and Metal3 in the base tree, under the Metal5 return sheet. The extraction gives 185 fF of wiring on each cell's base (59 fF to its return, 104 fF to vss) against 78 fF in the first drawing. With the matching left as it was tuned for the first drawing, `signoff sim signoff/arlbalanced.toml gain --corner typical` reads 8.31 dB (28.5 GHz) and 8.12 dB (32.5 GHz) with arl_return in arl_driver, against 9.49 dB and 9.57 dB on the first drawing. The input matching has to be retuned on this core, and its shunt capacitor has less to do.

## Open: mutual inductance between the cells
Every pair of nets of the two cells is over the 0.5 pH budget in `make returns` (0.53 pH between the bases, up to 5.5 pH, and -5.6 pH between the two returns). Cell A's return leaves the row upwards and cell B's downwards, so their currents run in opposite directions along shared lines, and each cell's feeds lie over its own return. Orthogonal exits or a far larger separation than the common-centroid row allows would be needed to meet it.
