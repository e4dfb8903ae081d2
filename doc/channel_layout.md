# Channel layout

The channel (mixer, notch and baseband stage of one I or Q path) is drawn by `layout/channel.tcl`, a Magic script that places every device from the kit's generators and routes it by hand. `make layout` runs it in batch and then `layout/extblock.py`, which adds the EXTBlock layer over each rppd because Magic writes none. The result is `build/layout/channel.gds`, which is never committed.

![Channel layout](channel_layout.png)

The picture is rendered by `layout/render.py` from the GDS of the LVS and DRC run below (drawn layout, not a simulation).

## Floorplan

The cell is 721.7 um wide and 114.0 um high (82,300 um2), inside a substrate ring. It has three bands:

| Band | Height | Contents |
|---|---|---|
| Device row | 16 um | Every transistor and resistor, in signal order from left to right |
| Trunks | 28 um | One horizontal Metal3 trunk for each of the 35 nets, cut to the span of its connections |
| Capacitors | 70 um | The MIMs in the same order: CVB, CBYP, C2, CL, then the coupling caps |

Signal runs one way. At the left are the mixer's bias and replica, the gate-bias resistors, the split tail with RSD between its halves, the Gm pair, the quad and its loads. The notch follows with its enable inverters, the series and test gates, the settle switches and the triode devices. The baseband tails, pair, RDEG and loads finish the row at the right.

Each transistor has its drains on the even stripes and its sources on the odd ones. Drains rise to a Metal3 bus above the device, sources fall to one below, and the gates are joined by a Metal1 bar on their top contacts. Every bus and every resistor head reaches its trunk by a vertical Metal4 drop. The script checks that no two drops come closer than the Metal4 spacing, and the build fails if they do. The MIM plates leave downwards, the bottom plate (Metal5) through a tab and Via4, the top plate (TopMetal1) through TopVia1 onto a Metal5 island.

Every port and the probed inner nets (MOP, MON, GP, GN, BGP, BGN) are labelled on their trunks in the top cell, so a bench reaches them as `xch_i.mop` on both the schematic and the extraction.

## Matching

This first cut places each device as one generator instance, so most of the matching in the plan is not drawn yet. What is in place:

| Devices | Arrangement |
|---|---|
| Coupling caps CCP, CCN | Four 50 um units each, in the one-dimensional common-centroid order P N N P N P P N, top plate on the baseband gate |
| Triode MTRP, MTRN and the replica units | Two columns of six 0.4/21.3 units in one VCM well, each triode device between replica units, a dummy at each end of each column |
| Split tail | MTAILP and MTAILN on either side of RSD |
| Baseband stage | Pair on either side of RDEG, tails outside them |

Still to be drawn: the common-centroid Gm pair with dummies, the interdigitated quad with LOP and LON as a pair, loads interleaved around CL, and an interdigitated baseband pair. The cell is also about 2.7 times the planned 200 by 150 um, because the capacitors sit in one row above a single device row.

## Schematic changes for the layout

The channel's estimated wire loads left its schematic, since ideal capacitors fail LVS, and the LO lines' 20 fF loads moved to `karif_rx`. The Gm gates GP and GN are mixer ports on channel nets of the same names. Each coupling cap is four 50 um units, and CL is two 61.4 um units because one MIM may not exceed 5625 um2. RDEG is 1.11u x 0.5u, the resistance of the old 1u x 0.45u at the rppd minimum length.

## Verification

`signoff run signoff/channel.toml` checks the cell alone: zero errors in the kit's KLayout deck, an LVS match, capacitance-only extraction, and the frozen channel gain at 1 MHz (`benches/channel_gain.sp`) on the extracted netlist at typ, slow_hot and fast_cold. Its planted fault (`tests/faults/quad_drain_on_mon.patch`) drops MQ3's drain onto MON, and the gain row must fail. In `signoff/karif.toml` the channel has its layout, so every deck that holds a channel simulates the extraction.

| Corner | Frozen gain, extracted (dB) |
|---|---|
| typ | 19.47 (schematic 19.59) |
| slow_hot | 18.80 |
| fast_cold | 19.96 |

The row's limit is 16.6 dB, the channel's share of the gain budget without the 2/pi of switching.

The fault was run once with `signoff run signoff/channel.toml --only faults`. The gain row failed by its figure, from -8.74 dB (slow_hot) to -5.45 dB, against 16.6 dB.

On the whole front end with both channels extracted, `notch` gives no value because its deck reads device parameters, and the first operating point of `rx_nf` at typ does not converge, so its measurement refuses the run. Both stand in `signoff/pending`.
