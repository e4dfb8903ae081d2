# Channel layout

The channel (mixer, notch and baseband stage of one I or Q path) is drawn by `layout/channel.tcl`, a Magic script that places every device from the kit's generators and routes it by hand. `make layout` runs it in batch and then `layout/extblock.py`, which adds the EXTBlock layer over each rppd because Magic writes none. The result is `build/layout/channel.gds`, which is never committed.

![Channel layout](channel_layout.png)

The picture is rendered by `layout/render.py` from the GDS of the sign-off run below (drawn layout, not a simulation).

## Floorplan

The cell is 709.6 um wide and 127.0 um high (90,170 um2), inside a substrate ring. From the bottom up it has four bands:

| Band | Height | Contents |
|---|---|---|
| Lower device row | 13 um | The split tail, MTAILP, RSD and MTAILN, beneath the Gm pair |
| Upper device row | 16 um | Every other transistor and resistor, in signal order from left to right |
| Trunks | 28 um | One horizontal Metal3 trunk for each of the 35 nets, cut to the span of its connections |
| Capacitors | 70 um | The MIMs in the same order: CVB, CBYP, C2, CL, then the coupling caps |

Signal runs one way along the upper row. At the left are the mixer's bias and replica and the gate-bias resistors, then the Gm pair, the quad and its loads. The notch follows with its enable inverters, the series and test gates, the settle switches and the triode devices. The baseband tails, pair, RDEG and loads finish the row at about 528 um, so the capacitor band sets the width.

Each transistor group has its drains on the even stripes and its sources on the odd ones. Drains rise to a Metal3 bus above the group, sources fall to one below, and the gates are joined by a Metal1 bar on their top contacts. Every bus and every resistor head reaches its trunk by a vertical Metal4 drop. The lower row's drops pass up through the upper row, so each of its devices is moved right until its drops clear those already drawn. The script checks that no two drops come closer than the Metal4 spacing, and the build fails if they do. The MIM plates leave downwards, the bottom plate (Metal5) through a tab and Via4, the top plate (TopMetal1) through TopVia1 onto a Metal5 island.

A pSD tap strip runs between the two device rows and joins the ring at both sides, because the ring alone is more than 20 um from the upper row (LU.b).

Every port and the probed inner nets (MOP, MON, GP, GN, BGP, BGN) are labelled on their trunks in the top cell, so a bench reaches them as `xch_i.mop` on both the schematic and the extraction.

## Matching

Devices are split into finger groups that are separate generator instances, 2.5 um apart, so every group sees the same neighbours. In the order columns A and B stand for the two devices of a pair and D for a dummy.

| Devices | Groups | Order along the row |
|---|---|---|
| Gm pair MGP (A), MGN (B) | 2 x 20 fingers of 8/0.13 each | D A B B A D, the split tail beneath |
| Quad MQ1 to MQ4 | 2 x 8 fingers of 2.5/0.13 each | 1 2 3 4 4 3 2 1 |
| Loads RLP (A), RLN (B) | 2 x rppd 2/7.12 in parallel each | A B A B, CL1 and CL2 in the capacitor band above |
| Baseband pair MINP (A), MINN (B) | 4 x 8 fingers of 5/0.4 each | MTP D A B A B RDEG B A B A D MTN |
| Baseband loads RLBP (A), RLBN (B) | 2 x rppd 0.5/1.6 in parallel each | A B A B |
| Coupling caps CCP, CCN | Four 50 um units each | P N N P N P P N, top plate on the baseband gate |
| Triode MTRP, MTRN and the replica units | Two columns of six 0.4/21.3 units in one VCM well | Each triode device between replica units, a dummy at each end of each column |

Every dummy has its gate, drain and source on VSS, so LVS drops it as a shorted device. Its fingers have the width and length of the pair beside it (two fingers).

The LO lines LOP and LON run on adjacent trunks over exactly the same span and change tracks once, between the two halves of the quad. LOP steps up on Metal4 and LON passes under it on Metal2. Each line therefore lies beside DN for half its length and beside MOP for the other half. In each half the gate drops of the line on the upper track cross the other line's trunk, so each line crosses the other twice, and every other drop through that span crosses both lines.

The schematic keeps one device for each group set, because netgen merges parallel MOS devices (width added) and parallel resistors (width added, length equal) before it compares them. Splitting a resistor in parallel keeps its value, since both the body and the head resistance of rppd scale as 1/w (the 6 nm width offset of the model leaves 2 x 0.5 um within 0.6% of 1 um).

The plan's 200 by 150 um is not reached. The MIMs alone cover 32,900 um2, more than that outline holds, and putting them in two rows above the devices would give about 512 by 184 um, larger than today, because the device rows would then set the width. A smaller cell needs the MIMs over the trunks and device rows, with each cap's plate connections kept inside its own footprint.

## Schematic changes for the layout

The channel's estimated wire loads left its schematic, since ideal capacitors fail LVS, and the LO lines' 20 fF loads moved to `karif_rx`. The Gm gates GP and GN are mixer ports on channel nets of the same names. Each coupling cap is four 50 um units, and CL is two 61.4 um units because one MIM may not exceed 5625 um2. RDEG is 1.11u x 0.5u, the resistance of the old 1u x 0.45u at the rppd minimum length. The finger groups of the matching need no schematic change.

## Verification

`signoff run signoff/channel.toml` checks the cell alone: zero errors in the kit's KLayout deck, an LVS match, capacitance-only extraction, and the frozen channel gain at 1 MHz (`benches/channel_gain.sp`) on the extracted netlist at typ, slow_hot and fast_cold. Its planted fault (`tests/faults/quad_drain_on_mon.patch`) drops MQ3's drain onto MON, and the gain row must fail. In `signoff/karif.toml` the channel has its layout, so every deck that holds a channel simulates the extraction.

| Corner | Frozen gain, extracted (dB) |
|---|---|
| typ | 19.34 (schematic 19.59) |
| slow_hot | 18.67 |
| fast_cold | 19.81 |

These figures and the picture come from one full `signoff run signoff/channel.toml` on the matched layout, which passed with 63 devices matched and 2189 fF of extracted wiring. The gain is 0.13 to 0.15 dB below that of the earlier single-row layout without matching.

The row's limit is 16.6 dB, the channel's share of the gain budget without the 2/pi of switching.

In that run the fault, which moves both groups of MQ3, made the gain row fail by its figure, from -8.75 dB (slow_hot) to -5.59 dB, against 16.6 dB.

On the whole front end with both channels extracted, `notch` gives no value because its deck reads device parameters, and the first operating point of `rx_nf` at typ does not converge, so its measurement refuses the run. Both stand in `signoff/pending`.
