# Layout

The balun network, the DAC and the detector are drawn by gdstk scripts from the kit's layers and rules. Each script reads its device sizes from the block's schematic in `cells/`, so a refit of a capacitor or a resistor needs no edit here. The devices are placed at hand-chosen positions and joined by straight wires. `make layout` writes `build/gds/<cell>.gds`, and `make layout-figures` renders the datasheet figures `doc/figures/layout_<cell>.png` with KLayout's Python (`$PYTHON_EXE`).

| File | Contents |
|---|---|
| `kit.py` | layer numbers, rules, MIM capacitor, high_po resistor, MOSFET, taps, via stacks, routing channel, schematic reader |
| `balun.py` | balun capacitors and resistors |
| `dac.py` | folded 256-unit string, row and column switches, foot, reservoir, reference side |
| `detector.py` | signal and replica pairs, PMOS loads, resistor bank, coupling capacitors, tie |
| `render.py` | PNG of each drawn block |

Each block is signed off by its own configuration (`signoff/balun.toml`, `signoff/dac.toml`, `signoff/detector.toml`), which runs DRC in KLayout and Magic, LVS in Magic and netgen, and simulates the extracted netlist at the three corners.

## 1. Balun

The rows are, from the bottom, the 20 pF return bypass, the two terminations with a dummy outside each, the output network, the three primary capacitors and the primary shunt resistors. The output network (xccp, xcsp, xrtp against xccn, xcsn, xrtn) is placed and wired as a mirror image about the block's centre line, so both outputs see the same wiring around plates of their own fitted sizes. The mid line feeds both coupling capacitors through one met4 tee on that line. All top plates are met4 and all bottom plates met3. vss runs in met3 sheets under the bypass and primary capacitors, joined by straps up both sides and tapped to the substrate by two rails.

Ports are labelled on metal at the block's edges: rf, mid and open on met4 at the top, rf_p and rf_n on met4 at the sides, ret on met4 and vss on met3 at the bottom.

## 2. DAC

The 256 units lie along x in 16 rows of 16, with a dummy unit at both ends of every row. Even rows run left to right and odd rows right to left, and each row joins the next by a met1 strap at one end. Every tap switch sits beside its junction and reaches half a unit pitch to its column line, right in even rows and left in odd ones, so one set of met2 column lines serves both. Each switch gate has its own poly contact to an li select line along the row, which keeps the poly within the kit's antenna ratio, and the line comes out on met1 at the right edge. Row 8 holds the two half units in place of its first unit, and its left dummy moves out past them. The column switches lie under row 0, the foot resistors under them in straight pieces of a quarter of each resistor, and the reservoir capacitor at the bottom. The half-step switches and the trim inverter sit left of the vss rail.

Ports are on metal at the edges: row0 to row15 on met1 at the right, col0 to col15 on met1 at the bottom, ref_p on met2 at the right, and istring, vcm, ref_n (met3), vdd, trim (met2) and vss (met1) at the left.

## 3. Detector

The NMOS devices stand in one row, from the left: the bias diode xmbias, a dummy, xm1, xm3, xm4, xm2, a dummy, the reference copy xmref and the common-mode diode xmcm. Each device keeps its schematic width, and the two devices on det_n (xm1, xm2) lie outside the two on det_p (xm3, xm4), so both sides of the output share one centroid. Splitting the pairs into halves was tried and dropped, because a 5 um device carries less than half the current of a 10 um one in the kit's models and the rise fell by 4% at tt.

The 22 PMOS load units are stacked along y above the row under one gate sheet, with a dummy at each end. The det_p and det_n units alternate outwards from the two reference units in the middle, where the gate contact sits, so the stack is symmetric about its centre. Well taps run down both sides of the stack.

Below the row, the resistor bank holds ten resistors and two dummies in mirrored pairs: xrret (as two halves in series), xrbias and xrref, the four source returns and the two loads in the middle. The coupling capacitors xc1 and xc2 sit at the bottom, mirrored about the centre line, with the 16 fingers of the tie between them.

Every device reaches a horizontal met2 track in a channel above or below its row by a vertical met1 stub. Nets cross between channels on met3 risers at both sides of the block, and the source returns reach the capacitors' top plates on met4. Ports are on metal at the edges: vdd on met1 at the top, ibias and ret on met4 at the left, det_p and det_n on met4 at the right, rf_n and rf_p on met3 at the capacitors' outer sides, vss on met1 at the left end of the rail and tie on met1 at the bottom.

The drawn detector's RF nodes carry about 30 fF each to vss, mostly from the capacitors' met3 bottom plates, and about 18 fF between them. In the `detect` bench the balun's output swing at 2.45 GHz falls by 4% against the schematic and the rise by 5 to 13% over the three corners.

## 4. Notes

- Magic counts a met4 top plate over its capm as met4 over met3, at 84 aF/um², so every extracted MIM carries about 4% of its own value again as wiring between its two nets. The kit's own generator draws met4 over the whole plate too.
- Magic wants unrelated met3 at least 1.34 um from a capm, which sets the landings between the balun's plates.
- A high_po resistor's poly resistor marker covers exactly its body, which Magic extracts as length l. The heads are 2.08 um of poly with contacts of exactly 0.19 by 2.0 um.
- A poly contact keeps 0.235 um from p+ diffusion, against 0.19 um from n+.
- Dummy resistors have both heads on vss, and LVS drops them. The foot's twelve pieces are merged in series by LVS and compared with the schematic's three resistors.
