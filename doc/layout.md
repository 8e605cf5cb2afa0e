# Layout on SKY130 with laygo2

The layout is drawn with laygo2 on a template and grid of our own in `amesize/layout/tech/`. Templates are laygo2 `UserDefinedTemplate`s that draw kit layers only, so Magic extracts the kit's device names. The design is written to GDS with `klayout.db`, merged per layer, because laygo2's own writer needs gdspy. All coordinates are integers in nm, on the 5 nm manufacturing grid.

## Grids

| Grid | Layers | Use |
|---|---|---|
| `placement_mos` | | MOS rows at one poly pitch (channel length plus one contacted source or drain) and a fixed row height |
| `routing_12` | met1 horizontal, met2 vertical | |
| `routing_23` | met3 horizontal, met2 vertical | |
| `routing_34` | met3 horizontal, met4 vertical | supply lines and straps of `ldo_pass` |

A routing grid is built for one cell from absolute track positions. Each track has its own width and end extension, and the via at a crossing is an array that fills the crossing of the two wires.

## Templates

| Template | Parameters | What it draws |
|---|---|---|
| `pmos_lvt`, `nmos_lvt` | fingers (even), w, l in nm | One diffusion with equal fingers and one dummy gate at each end tied to the outer source. Sources and drains are contacted up to met1 over their whole width. The gates join on a poly bus above the diffusion, contacted up to a met1 bus that runs on past both ends of the row. lvtn, the implant and, for the pmos, the n-well |
| `ntap_ring`, `ptap_ring` | inner box | A tap ring with its implant, contacted up to met1 |
| `ntap_row`, `ptap_row` | x extent, reach | A tap strip whose li1 and met1 run on into a ring it abuts |
| `via1`, `via2`, `via3` | box | The largest array of cuts that fits with both metals' enclosures |

A source or drain is 0.29 um wide (one 0.17 um contact and 0.06 um to each gate), so the poly pitch is L plus 0.29 um. The dummy gates at the row ends have every terminal on the source, and LVS drops them as shorted devices.

## The pass device

`ldo_pass` stacks rows of `pmos_lvt` on the placement grid, with an n-tap strip above every row and an n-tap ring around the array, all on VIN. The strips keep every p-diffusion well within the 15 um latch-up distance of a tap. Over each source and drain a met2 stripe takes the current up to one of two met3 lines that cross the row, VIN over its lower half and VOUT over its upper half. Vertical met4 straps alternate between the two nets and join a VIN bar above the array and a VOUT bar below it, where the pins are labelled. The gate buses of all rows join on two met2 spines beyond the ends of the diffusion, which carry the GATE pin.

The drawn array has 12 rows of 30 fingers, 360 fingers of 5 um at L 0.75 um. Twelve rows are what `amesize size --estimate` takes, and they leave the cell taller than wide, 36.2 by 90.8 um (`amesize layout designs/ldo_10ma.toml` at commit 2c31a2f). Sign-off reports its area as `ldo_pass.area_um2`. The met4 straps are 1.6 um wide and alternate between VIN and VOUT along each row. Each bar is 5 um tall, so the current leaving a pin has 10 um of met4 across its two directions, which is the width electromigration asks at 10 mA.

The wiring from the VIN pin to the sources and from the drains to the VOUT pin is read from the extracted netlist by `amesize wiring` (`make wiring`). It solves the extracted resistor network with each conducting finger drawing an equal share of the current, and reports the mean drop at the fingers over that current. The total must stay within 2 ohm, which is 20 mV at 10 mA. The latest figures are in `reports/wiring_ldo_pass.md`, which `make wiring WIRING_REPORT=reports/wiring_ldo_pass.md` writes from a clean tree.

The reading was held against a hand calculation on two test cells that differ only in a 1 um wide met3 strap of 10 um and 60 um between their sources and the VIN pin. The extra 50 squares at 0.047 ohm per square come to 2.35 ohm, and the two extracted readings differ by 2.350 ohm (`tests/test_wiring.py`, run at commit c81cb63). With one diffusion contact left in each source and drain column (`tests/faults/one_contact_per_column.patch`), `make wiring` at commit 2c31a2f reads 6.81 ohm for the array of 12 rows of 30, far above the figure of `reports/wiring_ldo_pass.md`, and fails the budget. For history, the array of 12 rows of 52 read 0.480 ohm, and 3.99 ohm with the fault, at commit 100f808, and the array of 8 rows of 42 read 7.21 ohm with the fault at commit 9c49e20.
