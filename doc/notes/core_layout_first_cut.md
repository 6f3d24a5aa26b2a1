# First cut of the drawn core failed LVS and DRC

## What failed

The first GDS from layout/tdt_core.py did not match the schematic in `signoff extract signoff/tdt_core.toml tdt_core`. The layout had 42 pfet_01v8 against 40, and one res_high_po against two, because three nets were wrong:

- The outer drains of the two dummy cascode islands floated. The riser from the island to the vdd bus started above the jumper that joins the three straps.
- stage1 was shorted to vss. The riser from the outer guard ring to the nmos vss bus crossed the met1 head of Rz.
- vb was shorted to ve2. The met2 strap from the pnp array to the ve2 end of R ran along the row of upper heads and passed under the vb via stack.

Once the nets matched, `signoff run signoff/tdt_core.toml --only drc,lvs` reported 14 rule groups in KLayout and Magic:

- licons of two guard-ring sides overlapped at the corners (licon.1, licon.3)
- npc of two single-gate pads was 0.26 um apart (npc.2)
- the lvt well and the start-up well were 0.8 um apart (nwell.2a)
- the rpm around Rz was 1.09 um wide (rpm.1a)
- psdm of R and of the outer ring were 0.28 um apart (psdm.1)
- the ve2 strap left a 0.045 um met2 notch at a pnp emitter (met2.2, m2.3ab)
- the via3 of the start-up cap's top plate stood outside met4 (m4.3)

## Fix

- The dummy islands' riser starts at the jumper.
- Rz starts 3 um right of the nmos row, so the vss riser at the row's left end clears its head.
- The R chain is reversed. ve2 is now the upper head next to the pnp array, and vb the far one.
- The side strips of a guard ring carry licons only between the corners, gate pads get npc over the gate or 0.1 um past the outermost licon, whichever reaches further (the kit's licon.15), and the wells, rpm, psdm, the ve2 strap and the met4 pad were sized to the rules.

The script also stops when two met1 verticals of different nets meet. It stopped once, on the tail riser of the lvt well crossing an nbias drop, and the tail and nbias tracks were swapped. The core now passes DRC in KLayout and Magic and matches its schematic.
