# Production trim

The logic measures the two radices and the converter's offset from its own calibration frames and
holds the result in a 44-bit weight word. Both radices drift with the OTA gain over temperature, so
we measure the word once at 25 C on the tester and drive it on the trim pins from then on. A trimmed
part then uses the 25 C weights at every temperature, and the tester needs no arithmetic of its own.

## Procedure

1. At 25 C, hold use_trim low and reset the logic. Every reset starts with the four calibration
   frames (stage A forced to +1 and -1, then stage B forced to +1 and -1). Each of them samples vcm,
   so the input level does not matter.
2. Wait for cal_done. In RTL simulation it is asserted 8,957 p1 periods after reset, and a part
   that has not asserted it within 10,100 p1 periods is rejected.
3. Read weight[43:0] and store it with the part.
4. Drive the stored word on trim[43:0] and assert use_trim. Every frame that starts 530 p1 periods
   or more after the change converts with the new word.
5. Convert the test levels and read code[9:0] at each valid, one code a frame. pd stays low
   throughout.

The INL rows of the specification (inl_over_temperature and its stretch row) are judged with
exactly the word read in step 3, at the same process corner and supply.

## Weight word

| Bits | Field | Format |
|---|---|---|
| 43:28 | inverse radix of stage A, 1/r_A | unsigned, 16 fraction bits |
| 27:12 | inverse radix of stage B, 1/r_B | unsigned, 16 fraction bits |
| 11:0 | offset D_0, the code of zero input | two's complement, quarter LSB |

Until the first measurement the weight register holds the nominal word 0x8e398e39000 (both radices
1.8, no offset).

## Pins

| Pin | Direction | Use |
|---|---|---|
| rst_n | in | starts a calibration |
| use_trim | in | low: the product code uses weight. High: it uses trim |
| trim[43:0] | in | the stored word |
| cal_done | out | asserted when weight holds a new measured word, cleared by a rising edge of cal_start |
| weight[43:0] | out | the measured word |
| code[9:0], valid | out | the product code of each frame |

use_trim only selects the word of the product code. Calibration still runs after every reset and
cal_start, and weight and cal_done still update, but the codes keep using trim. A new word goes
into use where a frame starts, so no code mixes two words.

## Running the procedure on the RTL

`make trim` runs the model bench at a corner, which writes trim.json (the model's four forced
frames at 25 C, their measured word and about 64 level records at the row temperature), and then
runs the trim bench on that file. The bench can also be run directly:

    python3 benches/trim.py tests/cases/trim_tt.json [--work DIR] [--strict]

It compiles the RTL into build/trim/<corner> (or DIR) and runs it in Icarus under cocotb, as a
tester would. The bench reads force_a, force_b, zero_b and force_val at the start of each frame and
plays the file's record for that frame kind on da and dbq. At the forced decision it drives the
opposite of the forced value, because the logic must use its own. The calibration frames must
arrive in the order A+, A-, B+, B-, otherwise the run fails. Frames that are not calibration or
level frames repeat the first level's record.

| Figure | Meaning |
|---|---|
| trim_word | the word read from weight at cal_done, decimal |
| trim_word_matches | 1 if it equals the file's word, else 0 |
| trim_codes | level codes read |
| trim_code_mismatches | codes that differ from the bit-true product code of the level's record under the word read |

The bench also prints the word in hex with its radices and offset. It exits non-zero when the file
is missing or garbled, the simulation does not run, cal_done is not asserted within 10,100 p1
periods, or fewer codes are read than levels given. A different word or code is counted and exits
0, or 1 with --strict.

Note that the trim word equals the measured word in this procedure, so the codes cannot show
whether the logic takes trim or weight. The logic bench covers use_trim with other words.

tests/test_trim.py runs the bench on tests/cases/trim_tt.json and on garbled copies. The case is
made by the error model with stage gains of 1.79 and 1.81 at 25 C and 1.787 and 1.807 at 125 C,
and offsets and thresholds of a few mV. `python3 tests/test_trim.py` writes it again, and the test
checks that the stored file matches the model.
