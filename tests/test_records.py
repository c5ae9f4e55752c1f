import pytest

from gilt_radix import records
from converter import Converter

SIGNALS = [records.VALID] + records.KIND_BITS + records.DECISION_BITS + records.CODE_BITS


def make_vcd(frames, period_ps=2_000_000, codes=None):
    """A dump in the form ngspice's eprvcd writes, one record per frame."""
    ids = {name: chr(33 + i) for i, name in enumerate(SIGNALS)}
    lines = ["$date today $end", "$version ngspice 45 $end", "$timescale 1 ps $end"]
    lines += [f"$var wire 1 {ids[name]} {name} $end" for name in SIGNALS]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"0{ids[name]}" for name in SIGNALS]
    lines.append("$end")
    for number, (kind, bits) in enumerate(frames):
        start = (number + 1) * period_ps
        lines.append(f"#{start}")
        lines.append(f"1{ids[records.VALID]}")
        for name, bit in zip(records.KIND_BITS, format(kind, "03b")):
            lines.append(f"{bit}{ids[name]}")
        for name, bit in zip(records.DECISION_BITS, bits):
            lines.append(f"{bit}{ids[name]}")
        for name, bit in zip(records.CODE_BITS, format(codes[number] if codes else 0, "010b")):
            lines.append(f"{bit}{ids[name]}")
        lines.append(f"#{start + 250_000}")
        lines.append(f"0{ids[records.VALID]}")
    return "\n".join(lines) + "\n"


def sample_frames():
    converter = Converter(gain_a=1.77, gain_b=1.82)
    frames = list(zip(records.CALIBRATION_ORDER, converter.calibration()))
    frames += [(records.NORMAL, converter.convert(v)) for v in (-0.4, 0.1, 0.5)]
    return frames


def test_dump_reads_back():
    frames = sample_frames()
    assert records.read_vcd_records(make_vcd(frames)) == frames


def test_codes_read_back_with_their_records():
    frames = sample_frames()
    codes = [0, 1023, 512, 37, 900, 5, 700][: len(frames)]
    assert len(codes) == len(frames)
    read = records.read_vcd_records(make_vcd(frames, codes=codes), with_code=True)
    assert [code for _, _, code in read] == codes
    assert [(kind, bits) for kind, bits, _ in read] == frames


def test_each_record_carries_the_time_of_its_valid_edge():
    frames = sample_frames()
    read = records.read_vcd_records(make_vcd(frames, period_ps=3_000_000), with_time=True)
    assert [time for _, _, time in read] == [3_000_000 * (n + 1) for n in range(len(frames))]
    both = records.read_vcd_records(make_vcd(frames, codes=[7] * len(frames)), with_code=True,
                                    with_time=True)
    assert both[2] == (frames[2][0], frames[2][1], 7, 6_000_000)


def test_missing_code_pin_fails():
    text = make_vcd(sample_frames()).replace(" code3 ", " other ")
    assert len(records.read_vcd_records(text)) == len(sample_frames())
    with pytest.raises(ValueError, match="code3"):
        records.read_vcd_records(text, with_code=True)


def test_frames_split_in_order():
    frames = sample_frames()
    calibration_records, normal = records.split_frames(frames)
    assert calibration_records == [bits for _, bits in frames[:4]]
    assert normal == [bits for _, bits in frames[4:]]


def test_truncated_dump_fails():
    text = make_vcd(sample_frames())
    with pytest.raises(ValueError, match="header"):
        records.read_vcd_records(text[:200])
    cut = records.read_vcd_records(text[: text.index("#6000000")])
    with pytest.raises(ValueError, match="calibration"):
        records.split_frames(cut)


def test_garbled_dump_fails():
    text = make_vcd(sample_frames())
    with pytest.raises(ValueError, match="unparsed"):
        records.read_vcd_records(text.replace("\n1\"", "\nq\"", 1))
    with pytest.raises(ValueError, match="time stamp"):
        records.read_vcd_records(text.replace("#4000000", "#4e6", 1))


def test_unknown_value_in_a_record_fails():
    text = make_vcd(sample_frames())
    marker = records.DECISION_BITS[3]
    code_id = chr(33 + SIGNALS.index(marker))
    broken = text.replace(f"\n0{code_id}\n", f"\nx{code_id}\n", 2)
    with pytest.raises(ValueError, match="unknown"):
        records.read_vcd_records(broken)


def test_missing_signal_fails():
    text = make_vcd(sample_frames()).replace(" kind1 ", " other ")
    with pytest.raises(ValueError, match="kind1"):
        records.read_vcd_records(text)


def test_calibration_out_of_order_fails():
    frames = sample_frames()
    frames[1], frames[2] = frames[2], frames[1]
    with pytest.raises(ValueError, match="calibration"):
        records.split_frames(frames)


def test_levels_parse_and_fail():
    assert records.read_levels("4 -0.59\n5 0.1\n") == {4: -0.59, 5: 0.1}
    with pytest.raises(ValueError, match="line 2"):
        records.read_levels("4 -0.59\n5 zero\n")
    with pytest.raises(ValueError, match="empty"):
        records.read_levels("\n")
