# OTA noise

## Where the noise was
The plan budgeted the converter's thermal noise with an OTA noise factor of 3.7, the sampled noise
power of a stage over plain kT/C. The model's block simulations put it at 12.9 at ss and 125 C: .noise
of the extracted stage in its amplify phase integrated to 382.6 uV rms on the charge that stage B
samples, where kT/C of the 0.97 pF array is 106 uV. With 270 uV of thermal noise referred to the
input, SNDR at ss and 125 C was 59.34 dB (model bench, CI run of b421212), short of 60 dB.

The ota_noise testbench runs the model's own amplify noise deck (benches/noise_amplify.sp), which
writes the integrated noise of every generator. gilt_radix/noise_table.py groups the generators by the role of
each device, which it finds from the nets on the device's terminals, so the same table serves the
schematic and the extracted stage. The table is left in the run folder as noise_table.md:

    signoff sim signoff/gilt_radix.toml ota_noise --corner ss --at temp=125

The run takes about 8 CPU-s. Both tables below are of the extracted stage at ss and 125 C, in uV
rms over 100 Hz to 100 GHz, both sides of the stage added. "Before" is the stage of commit bc2dd75.

| group | thermal before | flicker before | total before | thermal after | flicker after | total after |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| input pair | 77.9 | 24.8 | 81.7 | 77.9 | 20.3 | 80.5 |
| tail source | 0.6 | 0.0 | 0.6 | 0.9 | 0.1 | 0.9 |
| fold sinks | 139.9 | 103.6 | 174.1 | 118.2 | 59.5 | 132.4 |
| CMFB sinks | 97.7 | 71.9 | 121.3 | 85.8 | 43.9 | 96.4 |
| PMOS sources | 76.2 | 12.0 | 77.1 | 37.8 | 5.5 | 38.2 |
| PMOS cascodes | 9.8 | 0.4 | 9.8 | 6.5 | 0.3 | 6.5 |
| NMOS cascodes | 32.8 | 0.5 | 32.8 | 22.6 | 0.2 | 22.6 |
| booster tails | 24.3 | 1.5 | 24.4 | 4.6 | 0.2 | 4.6 |
| booster inputs | 139.2 | 19.4 | 140.6 | 29.7 | 5.1 | 30.2 |
| booster mirrors | 238.1 | 68.0 | 247.6 | 33.4 | 15.9 | 37.0 |
| OTA bias and replica | 5.3 | 1.7 | 5.6 | 5.7 | 1.4 | 5.9 |
| feedback gate | 38.3 | 0.0 | 38.3 | 45.0 | 0.0 | 45.0 |
| other devices of stage A | 16.6 | 0.1 | 16.6 | 20.5 | 0.1 | 20.5 |
| stage B | 64.0 | 0.1 | 64.0 | 65.2 | 0.1 | 65.2 |
| comparators | 5.7 | 0.3 | 5.7 | 6.0 | 0.3 | 6.0 |
| bias block | 2.7 | 0.4 | 2.8 | 2.4 | 0.4 | 2.5 |
| sources and terminations | 5.0 | 0.0 | 5.0 | 6.1 | 0.0 | 6.1 |
| all | 353.2 | 147.3 | 382.6 | 195.5 | 78.7 | 210.7 |

The boosters were the largest term, 56 % of the power, and not the sinks. A booster holds its fold
node at vfref, so its input-referred noise appears on the fold node, and the fold-node capacitance
turns it into current through the cascode up to the booster's crossing. Each booster ran on 5 uA
with a W/L 4/2 mirror, and the mirror gave more noise than the booster's inputs.

## What we changed
- Booster tails carry 20 uA instead of 5 uA. The inputs are 16/0.5, so their gate area on the fold
  node stays small, and the mirrors are 2/2 to keep their doublet above the crossing. Each booster
  output has eight MIM units instead of two. The replica booster is unchanged.
- The input pair carries 130 uA a side instead of 80 uA (tail 260 uA) and each PMOS branch 30 uA
  instead of 80 uA, so the sinks keep their 160 uA. All OTA noise is referred to the input pair's
  gm, which rose by about 1.6.
- The sinks are 72/0.75 and 36/0.75 instead of 72/0.5 and 36/0.5, which cuts their flicker noise.
  XMPF gives 7.5 uA instead of 5 uA, so the fold nodes sit near 0.2 V and the longer sinks stay in
  saturation. The sink replica follows at 7.5/0.75.

The current of a stage rises by about 35 uA. The sinks' thermal noise is now the largest term, and
it did not fall when we tried a lower W/L at the same current (schematic, ota_noise at ss and
125 C). A wider input pair at 25 % more current gave only 3 % less noise, because its gate
capacitance lowers the feedback factor, and a 0.15 um input pair gave more noise.

## Results
Figures of the extracted stage, with the comparator, bias and control blocks from their schematics.
The model's figures before the change are from the same bench on commit bc2dd75, run here.

| figure | corner | before | after | limit | command |
| --- | --- | ---: | ---: | ---: | --- |
| sndr_db | ss, 125 C | 59.34 | 60.53 | at least 58 | `signoff sim signoff/gilt_radix.toml model --corner ss --at temp=125` |
| input_noise_uv | ss, 125 C | 269.9 | 164.9 | | same run |
| sndr_db | tt, 125 C | | 60.38 | | `... model --corner tt --at temp=125` |
| input_noise_uv | tt, 125 C | | 176.9 | | same run |
| sndr_db | ff, 125 C | | 60.32 | | `... model --corner ff` |
| input_noise_uv | ff, 125 C | | 189.3 | | same run |
| inl_lsb | tt, ss, ff at -40 C | | 0.152, 0.179, 0.154 | at most 2 | `... model --corner tt,ss,ff --at temp=-40` |
| inl_lsb | tt, ss, ff at 125 C | | 0.176, 0.162, 0.157 | at most 2 | the three 125 C runs above |
| gain_db | tt, ss, ff | | 83.90, 79.92, 78.01 | at least 66 | `... ota_gain --corner tt,ss,ff` |
| error_mv | ss at -40 and 125 C | | 0.136, 0.094 | at most 0.6 | `... mdac_settle --corner ss --at temp=-40,125` |
| pm_deg | tt, ss, ff | | 81.2, 79.9, 75.9 | at least 60 | `... ota_loop --corner tt,ss,ff` |
| cm_pm_deg | tt, ss, ff | | 86.1, 89.6, 81.9 | at least 45 | same run |
| booster_pm_deg | tt, ss, ff | | 62.7, 63.3, 63.5 | at least 45 | same run |
| power_mw | tt | | 1.80 | at most 4 | `... convert --corner tt --samples 0` |
| code_error_lsb | tt, ss, ff | | 0.044, 0.165, 0.059 | at most 1 | `... convert --corner X --samples 0` |
| agreement_rms_lsb | tt, ss, ff | | 0.047, 0.130, 0.069 | at most 1 | same runs |

The sampled noise at ff and 125 C is 243.8 uV (ota_noise), where ss gives 210.7 uV, so ff at 125 C
keeps the least SNDR. The sinks are 61 % of the power there.

The mdac stage is 68.21 um by 210.72 um, against 68.56 um by 195.16 um before, because the taller
fingers of the tail, input and sink devices raise their rows.
