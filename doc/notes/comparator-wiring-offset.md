# Comparator offset from its own wiring

## What failed
The first drawn comparator with DRC and LVS clean read an offset of +1.49 mV at tt with no
mismatch (`signoff sim signoff/comparator.toml comp_offset --corner tt --samples 0`, extracted).
The schematic reads close to zero there (its 30 tt samples give -4.06 / +4.06 mV). When the
bias tracks were moved to another band, the same run read +4.41 mV.

## Cause
The wiring capacitance of the two halves differed. We checked this on the extracted netlist of
the +4.41 mV layout by rerunning its deck in ngspice by hand. With every wiring capacitor removed,
the offset was 0.005 mV. With each pair of mirrored capacitors set to their mean, it was 0.018 mV.
Setting the mean only on the preamplifier outputs (out_p, out_n) moved the offset by 3.1 mV, and
on the gates (gate_p, gate_n) by 2.4 mV. The latch and input plate nets moved it by under 1 mV each.

The riser search placed each terminal in turn, so a left terminal and its right partner often
landed at points that were not mirror images. Also, the ibias and nbias risers ran beside only
one of the two preamplifier outputs (up to 1 fF against 0.2 fF).

## Fix
- A terminal and its mirror image (partner device, partner net) are now placed together at
  mirrored points (layout/comparator.py, WIRING).
- ibias, nbias and track share the band above the xpd/xzap/xpm row. The band between the quad
  and that row carries only out_n and out_p.

The same run now reads +0.67 mV. The remaining differences are single risers of the bias, clock
and non-overlap nets, which have no partner.
