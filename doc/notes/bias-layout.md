# Bias layout

layout/bias.py draws cells/bias.spice as the cell bias, 70.95 x 45.98 um, with klayout.db and the
devices of layout/devices.py. It holds four rows of devices with two routing channels.

- Mirror row (top): the 13 units of the NMOS mirrors (w = 6, l = 2, each one finger and its own
  device) in one row with a dummy at each end. The unit sits in the middle of the K = 4 quad
  (Q Q U Q Q), and each pair of output sinks lies about the middle, the stage A outputs on the left
  and the stage B outputs on the right. The gates are joined on met1 along the row, and the
  dummies have gate, drain and source on vss.
- PMOS row: xp_mirror, xp_diode and xp_top side by side in the middle, the diode between its two
  copies, with the start-up header, the weak pull-up and the power-down pull-ups around them.
- NMOS row: the start-up sense and kick devices, the power-down holds, the replica and the two
  followers.
- Resistors (bottom left): six horizontal res_high_po segments of w = 1 in a stack, a dummy at each
  end, xr_degen as one segment of 21 um and xr_top as three segments of 24 um in series. The dummies
  are shorted on met1 and tied to vss.

Each drain, gate and untied source rises on met2 to a met1 track of its net in the channel next to
it. Nets of both channels are joined by met2 risers across the PMOS row, in the gaps between cells.

## Ports

| Port | Layer | Edge |
|---|---|---|
| iota_a, icmp_a | met2 stub, 0.4 x 0.8 um | top, left half |
| iota_b, icmp_b | met2 stub, 0.4 x 0.8 um | top, right half |
| vtop, pd | met2 stub, 0.4 x 0.8 um | bottom |
| vss | met3 strap, 1.2 um, full height | left |
| vdd | met3 strap, 1.2 um, full height | right |

vbn, vbp and degen are labelled on their tracks. The wake bench reads the core current as the
voltage on degen. Nothing is drawn on met4 or met5.

## Results

All on the extracted bias unless marked, with the merged extraction of the mdac and the schematics of
comparator and ctrl in the converter runs.

`signoff run -j 2 signoff/bias.toml` gave SIGNOFF PASS in 37 CPU-s: DRC in the KLayout and Magic
decks, LVS (35 devices, 8 ports), 208.9 fF of wiring, 3,262 um2, and bias_startup at every corner:

| Corner | start_us | iota_ua |
|---|---|---|
| tt | 0.0144 | 20.51 |
| ss | 0.0487 | 13.35 |
| ff | 0.0079 | 33.68 |

On the schematic, bias_startup at tt gives start_us 0 and iota_ua 20.44 (`signoff sim
signoff/bias.toml bias_startup --corner tt --schematic`).

| Run at tt | Extracted bias | Schematic bias |
|---|---|---|
| wake: pd_current_ua, wake_us, wake_bias_us | 0.0208, 0.569, 0.146 (217 CPU-s) | 0.0207, 0.569, 0.0996 (184 CPU-s) |
| convert: code_error_lsb, power_mw, agreement_rms_lsb | 0.078, 1.804, 0.102 (373 CPU-s) | 0.104, 1.798, 0.042 (361 CPU-s) |

The commands were `signoff sim signoff/gilt_radix.toml wake --corner tt` and `signoff sim
signoff/gilt_radix.toml convert --corner tt --samples 0`, the schematic runs without the bias's
[[cell]] entry. The model at 125 C (`signoff sim signoff/gilt_radix.toml model --corner tt --at
temp=125 --samples 0`) gave sndr_db 60.38 at tt (300 CPU-s) and 60.53 at ss (250 CPU-s).

The planted faults now patch layout/bias.py. Each was applied to a copy of the tree and drawn again
with `make layout`:

- no_startup (xn_kick left out): bias_startup at tt gave start_us 281 (at most 5), 11 CPU-s.
- ota_current (OTA sinks of three units): model at ss and 125 C gave sndr_db 37.75 (at least 58),
  280 CPU-s.

Not run on the extracted bias: wake at ss and ff, convert and model at the other corners, and the
faults at more than the one corner each.
