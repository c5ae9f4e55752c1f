# ctrl layout

ctrl is drawn by `layout/ctrl.py` as one row of static gates, 173.93 um long and 11.91 um tall.
NMOS sit on the vss tap along the bottom and PMOS hang from the vdd tap along the top, both on met1
rails, which join the met3 supply straps at the two ends (vss on the left, vdd on the right). Stage
A's drivers are at the left end, stage B's and the db flip-flop at the right end, and the phase
gates (pd inverter, the two NAND gates, the phase buffers and delay chains) in the middle.

## Gates
Each gate is written in the script as two rows of columns, alternating diffusion nets and gates,
the NMOS row under the PMOS row. A gate column with a device in both rows is one poly line across
the gap, contacted once in the gap. Diffusion is shared wherever two devices of a row meet on one
net, and a stack's middle node stays uncontacted unless it shows up elsewhere.

- Rows are at most 2.5 um (NMOS) and 4.5 um (PMOS) tall, so wider devices are folded into equal
  parallel fingers: the buffer outputs (3/8 um as 2 x 1.5/2 x 4), the series pull-ups of the drivers
  (6 and 8 um as 2 x 3 and 2 x 4, 9 um as 2 x 4.5), and the NAND's 5 um enable device (2 x 2.5).
- A folded series stack gives two parallel chains, so their middle nodes (selin_a_1, dacp_b_1 and so
  on) are contacted and joined on a track. LVS then merges the parallel fingers into the schematic's
  devices.
- The NAND's 2.5 um p1 (p2) device is two 1.25 um fingers, so both fingers of the enable device can
  sit beside it in the same diffusion.
- No device changed size.

## Routing
Every diffusion contact or gate contact that carries a signal has its own met2 riser, straight up or
down at its own x. The script refuses a column that would need two risers, so risers never cross.
NMOS and PMOS drains of one net in one column are joined by a met1 strap and share a riser. Each net
with two risers or more gets a met3 track over the row, packed from the left with the left-edge rule
(11 tracks for 57 nets). A port is one riser of its net carried on to the edge, ending in a met2
stub 0.4 um wide and 0.8 um long.

| Edge | Ports |
|---|---|
| bottom | p1, p2, sel_in, zero_a, zero_b, force_a, force_b, force_val, dbq, pd |
| top, left half | ps_a, psd_a, selin_a, selaux_a, zero_sw_a, dacp_a, dacn_a, da |
| top, right half | ps_b, psd_b, selin_b, zero_sw_b, dacp_b, dacn_b, db |
| left side | vss (met3, 1.2 um) |
| right side | vdd (met3, 1.2 um) |

The output drivers' stubs sit on their own output columns. Nothing is drawn on met4 or met5.

## Checks
DRC in both decks and LVS pass on a scratch configuration of kind analog that lists ctrl alone
(`signoff run build/ctrl_check.toml --only drc,lvs`, with the mdac stage's locked limits file for
the corners). Magic's extraction holds 183 MOSFET fingers and 475 fF of wire capacitance. The nets
whose wire loads the schematic used to estimate come out larger, because p1b and p2b run along
nearly the whole row:

| Net | Estimate (fF) | Extracted (fF, to every other net) |
|---|---|---|
| p1b | 20 | 41.1 |
| p2b | 20 | 59.1 |
| psd_bar_a | 10 | 19.1 |
| psd_bar_b | 10 | 10.7 |

## Converter runs on the extracted ctrl
With the drawn stages and Magic's extraction of ctrl, comparator and bias as schematics:

| Run | Figure | Schematic ctrl | Extracted ctrl | CPU-s (schematic / extracted) |
|---|---|---|---|---|
| convert, tt, `--samples 0` | code_error_lsb | 0.0978 | 0.0914 | 397 / 406 |
| | power_mw | 1.7983 | 1.8014 | |
| | agreement_rms_lsb | 0.0903 | 0.0602 | |
| wake, tt | wake_us | 0.569 | 0.569 | 173 / 209 |
| | pd_current_ua | 0.0207 | 0.0200 | |
| model, tt, 125 C | inl_lsb | 0.1755 | 0.1851 | 185 / 157 |
| | sndr_db | 60.38 | 60.40 | |

Both columns were run on the same machine within the hour (`signoff sim signoff/gilt_radix.toml
convert --corner tt --samples 0`, `signoff sim signoff/gilt_radix.toml wake --corner tt`,
`signoff sim signoff/gilt_radix.toml model --corner tt --at temp=125`), the schematic column from
the commit before the layout, with its estimated wire loads. The model's figures come from the
error model fitted to block runs, of which only the transfer run holds ctrl. A first extracted
convert run that shared its two cores with the wake run took 510 CPU-s, so the run time above is
from a second run alone.

At ss the convert run on the extracted ctrl gave code_error_lsb 0.1139, power_mw 1.0406 and
agreement_rms_lsb 0.0472 in 500 CPU-s (`signoff sim signoff/gilt_radix.toml convert --corner ss
--samples 0`). It was not run at ss on the schematic ctrl, and wake was not run at ss or ff.

## What failed on the way
The first DRC run failed in both decks with diffusion and well errors along the row. The driver
helper folds its series pull-up in two and was given the schematic width doubled, so the drivers'
PMOS fingers came out 8 um tall in a 4.5 um row and reached into the NMOS row. The helper now takes
the device width, and the row parser refuses any finger wider than its row.
