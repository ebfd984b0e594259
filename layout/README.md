# Layout

The balun network, the DAC, the detector, the filter and the comparator are drawn by gdstk scripts from the kit's layers and rules. Each script reads its device sizes from the block's schematic in `cells/`, so a refit of a capacitor or a resistor needs no edit here. The devices are placed at hand-chosen positions and joined by straight wires. `make layout` writes `build/gds/<cell>.gds`, and `make layout-figures` renders the datasheet figures `doc/figures/layout_<cell>.png` with KLayout's Python (`$PYTHON_EXE`).

| File | Contents |
|---|---|
| `kit.py` | layer numbers, rules, MIM capacitor, high_po resistor, MOSFET, shared-diffusion finger strip, taps, via stacks, routing channel, schematic reader |
| `balun.py` | balun capacitors and resistors |
| `dac.py` | folded 256-unit string, tap and row select switches, foot, reservoir, reference side |
| `detector.py` | signal and replica pairs, PMOS loads, resistor bank, coupling capacitors, tie |
| `filter.py` | bias row, tail units, input array, second stage and common-mode loop, NMOS row, resistor bank, pole capacitors |
| `comparator.py` | tails, input pairs, sinks, latch, hold latch, output register, resistor bank |
| `render.py` | PNG of each drawn block |

Each block is signed off by its own configuration (`signoff/balun.toml`, `signoff/dac.toml`, `signoff/detector.toml`, `signoff/filter.toml`, `signoff/comparator.toml`), which runs DRC in KLayout and Magic, LVS in Magic and netgen, and simulates the extracted netlist at the three corners.

## 1. Balun

The rows are, from the bottom, the 20 pF return bypass, the two terminations with a dummy outside each, the output network, the three primary capacitors and the primary shunt resistors. The output network (xccp, xcsp, xrtp against xccn, xcsn, xrtn) is placed and wired as a mirror image about the block's centre line, so both outputs see the same wiring around plates of their own fitted sizes. The mid line feeds both coupling capacitors through one met4 tee on that line. All top plates are met4 and all bottom plates met3. vss runs in met3 sheets under the bypass and primary capacitors, joined by straps up both sides and tapped to the substrate by two rails.

Ports are labelled on metal at the block's edges: rf, mid and open on met4 at the top, rf_p and rf_n on met4 at the sides, ret on met4 and vss on met3 at the bottom.

## 2. DAC

The 256 units lie along x in 16 rows of 16, with a dummy unit at both ends of every row. Even rows run left to right and odd rows right to left, and each row joins the next by a met1 strap at one end. Every tap switch sits beside its junction, and its gate reaches by met1 half a unit pitch to its column select, right in even rows and left in odd ones, so one set of met2 column selects serves both. Each gate has its own poly contact, which keeps the poly within the kit's antenna ratio. The switches' drains rise to the row's line on met3, which ends in the row's select switch beyond the right dummy, and the sixteen select switches drain onto one met2 ref_p line up the right edge. Row 8 holds the two half units in place of its first unit, and its left dummy moves out past them. The column selects come in under row 0, the foot resistors lie under them in straight pieces of a quarter of each resistor, and the reservoir capacitor at the bottom. The half-step switches and the trim inverter sit left of the vss rail.

Ports are on metal at the edges: row0 to row15 on met1 at the right, col0 to col15 on met1 at the bottom, ref_p on met2 at the right, and istring, vcm, ref_n (met3), vdd, trim (met2) and vss (met1) at the left.

## 3. Detector

The NMOS devices stand in one row, from the left: the bias diode xmbias, a dummy, xm1, xm3, xm4, xm2, a dummy, the reference copy xmref and the common-mode diode xmcm. Each device keeps its schematic width, and the two devices on det_n (xm1, xm2) lie outside the two on det_p (xm3, xm4), so both sides of the output share one centroid. Splitting the pairs into halves was tried and dropped, because a 5 um device carries less than half the current of a 10 um one in the kit's models and the rise fell by 4% at tt.

The 22 PMOS load units are stacked along y above the row under one gate sheet, with a dummy at each end. The det_p and det_n units alternate outwards from the two reference units in the middle, where the gate contact sits, so the stack is symmetric about its centre. Well taps run down both sides of the stack.

Below the row, the resistor bank holds ten resistors and two dummies in mirrored pairs: xrret (as two halves in series), xrbias and xrref, the four source returns and the two loads in the middle. The coupling capacitors xc1 and xc2 sit at the bottom, mirrored about the centre line, with the 16 fingers of the tie between them.

Every device reaches a horizontal met2 track in a channel above or below its row by a vertical met1 stub. Nets cross between channels on met3 risers at both sides of the block, and the source returns reach the capacitors' top plates on met4. Ports are on metal at the edges: vdd on met1 at the top, ibias and ret on met4 at the left, det_p and det_n on met4 at the right, rf_n and rf_p on met3 at the capacitors' outer sides, vss on met1 at the left end of the rail and tie on met1 at the bottom.

The drawn detector's RF nodes carry about 30 fF each to vss, mostly from the capacitors' met3 bottom plates, and about 18 fF between them. With the balun fitted on the drawn detector, the `detect` bench gives a rise of 0.65, 0.78 and 0.49 mV at tt, slow_cold and fast_hot on the extracted detector, within 6% of the schematic's at each corner.

## 4. Comparator

Every transistor is drawn turned, with its gate along x and its gate contact beside it, between a channel of met2 tracks above and one below. From the top, the rows hold the eleven tail units with a dummy at each end, the four input devices with a dummy at each end, the two sinks with dummies, the latch, and the hold latch with the output register. The resistor bank lies across the bottom of the block, which is 131 um wide and 183 um tall.

The reference unit stands in the middle of the tail row, and the five units of each tail stand on either side of it in the order O R R O R and O O R O R, where O is tail_out and R is tail_ref. Both sets of places sum to zero, so both tails share the reference's centroid. A mirror image is not possible with five units a tail and the reference on the centre line.

Everything from the input pairs to the latch is a mirror image about the block's centre line. The filter pair takes the outer places of its row and the threshold pair the inner ones, so the two pairs share a centroid. Each input device drives the sum node of its own half, which puts sum_n and everything that hangs on it on the left and sum_p and its partners on the right. Each input device sits in its own well, and a tap beyond its source end reaches its pair's tail by a stub of its own beside the source stub. The dummies' wells sit on vdd. The latch's NMOS row holds, from the centre line outwards, the neutralising devices, the copies and the set and clear inverters' NMOS. The copies' sources reach the copy_p and copy_n tracks under the row. Each neutralising device is a MOS capacitor whose source is strapped round its far side to its drain on its own half's latch node; its gate contact faces the centre line and crosses it on a met2 jumper, the right one's at the contact's height and the left one's 0.8 um below, to a stub up to the other half's sum track. The precharge devices' gate contacts face the centre line, so the clock's stubs stay clear of the copies' stubs. Mirror nets share one track, and their risers stand at mirror places.

The bank holds 136 pieces and a dummy at each end. Every resistor is cut into the fewest even number of equal pieces of at most 96 um whose length lies on the grid, so both of its ends reach the channel above the bank and nothing connects below it. From the centre line outwards, each half holds its sense resistor (32 pieces of 81.25 um), its two degeneration resistors (two pieces of 50 um each), its sink's source resistor (16 pieces of 62.5 um) and its copy's source resistor (16 pieces of 93.75 um). The sense resistors meet on the centre line at centre. The dummies' straps carry vss down to a substrate tap under the bank.

The nets of one node that cross the block, such as the supplies, the tails and centre, rise either at both mirror places or where they cross no mirror net's track. The supplies rise on both outer edges, centre at 42 um either side, and the clock and dout next to each other on the centre line. The mirror nets that reach the bank rise outside the logic rows, because a sum riser beside the dout riser took 0.6 fF more than its partner.

The cross pair's gates face each other and reach the opposite drains by two short jumpers, latch_p's on met2 and latch_n's on met3, and latch_p carries a dangling met1 stub of 2.55 um that balances the extra capacitance of the met3 jumper. The cross devices are low-threshold PMOS under one lvtn implant that covers both. The clock's track is the lowest in the latch channel, so its riser leaves on the centre line below every latch track. In the extracted comparator latch_p and latch_n carry 6.58 and 6.60 fF of wiring, sum_p and sum_n 19.92 and 19.80 fF, and copy_p and copy_n 12.83 fF each; set and clear, which the hold latch's unmirrored rows reach, carry 9.65 and 7.30 fF. The probed nets sum_p, sum_n, centre, copy_p, copy_n, latch_p and latch_n are labelled on their met2 tracks. On the extracted comparator, `signoff run signoff/comparator.toml` gives `decide` offsets of 0.13, 0.13 and 0.61 mV at tt, slow_cold and fast_hot, with no wrong decision, and decisions taken within 149, 220 and 121 ns of the rising edge.

Ports are on met3 at the edges: out_p, out_n, ref_n, ref_p, ibias and vdd at the top, and clk, dout and vss at the bottom.

## 5. Filter

The first stage's input pair fills the middle of the block as four strips of 30 units. A unit is one drain column between two gates of 10 um, and neighbouring units share their source column on tail1, so each strip holds 60 gates. The units alternate between xmi1a and xmi1b along every strip, and the two middle strips start with xmi1b, so both devices share one centroid in x and in y. A two-gate dummy with every terminal on vdd closes each end of a strip.

The bias row and the tail units lie above the array. The bias row places xmpb in its own well between the two halves of xmw, whose 32-gate strips sit in wells of their own tied to wsource. The 33 tail units (xmt1, xmt2, xmwp, xmc2t1 and xmc2t2) share the gate line pgate in four strips of eight or nine gates with a dummy at each end. A drain column inside a strip serves two gates and one at the strip's end serves one. Below the array, the second stage's pair stands as A B B A strips of two gates each, followed by the two common-mode sense pairs as mirror images. The NMOS row holds xmwn and xmwm on one shared source, then the six sink fingers of xmn2 with xmd2 at their end.

The resistor bank lies under the transistor rows. Every resistor is cut into equal straight pieces of at most 96 um, joined in series at their heads by met1. The bank is mirrored about xrd2a and xrd2b, with xrl1a and xrl2a on the left and xrl1b and xrl2b on the right, and xrw takes 16 pieces at the left end. Dummies stand at both ends of the bank and between xrw and xrl2a. The pole capacitors stand in one row at the bottom: xcf2p, the crossed pair xcf1a and xcf1b, and xcf2n.

Each row has a gate channel above it and a source and drain channel below it, and every net rises between channels on a met3 riser in a field at the left edge. Tracks and risers of vdd, vss, tail1 and vcm stand between those of mid_p and mid_n, det_p and det_n, and out_p and out_n. In the input array the mirror nets swap tracks wherever the strips swap their units, and the capacitors' plate tabs are mirrored about the block's centre line, so both sides carry the same wiring. A tap on li along each row's lower edge keeps every diffusion within the latch-up distance. Ports are on met3 at the top ends of their risers: det_p, det_n, out_p, out_n, vcm, ibias, vdd and vss.

The table below compares the `filter_sweep` bench on the schematic (without wire loads) and on the extracted filter, both from `signoff sim signoff/filter.toml filter_sweep`, with the detector's schematic as the source.

| Corner | Gain, schematic | Gain, extracted | First pole, schematic | First pole, extracted | Cutoff, schematic | Cutoff, extracted | Gain change, extracted |
|---|---|---|---|---|---|---|---|
| tt | 26.20 dB | 26.25 dB | 221.5 kHz | 191.9 kHz | 145.5 kHz | 128.9 kHz | 5.8% |
| slow_cold | 25.10 dB | 24.95 dB | 177.7 kHz | 155.5 kHz | 118.3 kHz | 105.8 kHz | 9.6% |
| fast_hot | 26.47 dB | 26.60 dB | 299.4 kHz | 257.7 kHz | 189.2 kHz | 166.5 kHz | 4.3% |

The extracted mid_p and mid_n carry 0.34 and 0.35 pF of wiring. Of this, 64 fF lies between the two nodes (48 fF of it is the MIM plate effect noted below), about 0.1 pF couples each node to tail1 through the fingers' source and drain columns, and 65 fF couples each node to its own device's gate (det_n to mid_p, det_p to mid_n). The first pole therefore falls by 12 to 14% and the cutoff by 10 to 12%. With the mirror nets on adjacent tracks and risers, the first pole fell by 16% at tt. In the `noise` bench at fast_hot the extracted filter gives 0.466 mV, against 0.483 mV from the same deck with the schematic filter and its former wire-load estimates. The schematic filter with only the extracted capacitance of mid_p and mid_n added gives 0.470 mV in that deck, so most of the fall comes from the lower first pole. With xcf1a and xcf1b at 15.6 um and xcf2p and xcf2n at 26.2 um in the extracted netlist, the tt poles return to 220.8 and 228.4 kHz and the cutoff to 144.5 kHz.

The extracted filter holds 392 MOSFET instances, one for each drawn gate, against 19 lines in the schematic. In the `current` deck at tt, run side by side with both versions of the filter, ngspice's analysis took 219 s with the extracted filter and 131 s with the schematic one.

## 6. Notes

- Magic counts a met4 top plate over its capm as met4 over met3, at 84 aF/um², so every extracted MIM carries about 4% of its own value again as wiring between its two nets. The kit's own generator draws met4 over the whole plate too.
- Magic wants unrelated met3 at least 1.34 um from a capm, which sets the landings between the balun's plates.
- A high_po resistor's poly resistor marker covers exactly its body, which Magic extracts as length l. The heads are 2.08 um of poly with contacts of exactly 0.19 by 2.0 um.
- A poly contact keeps 0.235 um from p+ diffusion, against 0.19 um from n+.
- Dummy resistors have both heads on vss, and LVS drops them. The foot's twelve pieces are merged in series by LVS and compared with the schematic's three resistors.
