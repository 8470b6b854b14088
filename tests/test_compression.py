import json

import numpy as np
import pytest

from conftest import ROOT
from measure import benches, compression, schedule
from measure.phasor import MeasureError
from measure.raw import RawFileError
from test_sweeps import fake_run


def tone_waves(tone_dbm=-30.0, if_peak=0.01, end=80e-9, decay=None):
    time = np.linspace(0, end, int(round(end / 2e-12)) + 1)
    envelope = 1.0 if decay is None else 1 + 0.2 * np.exp(-time / decay)
    wave = if_peak * envelope * np.cos(2 * np.pi * schedule.IF_HZ * time) + 1e-3 * np.cos(2 * np.pi * schedule.LO_HZ * time)
    drive = np.sqrt(8 * 50 * 1e-3 * 10 ** (tone_dbm / 10)) * np.cos(2 * np.pi * schedule.RF_HZ * time)
    return {"time": time, "v(if_p)": 1 + wave / 2, "v(if_n)": 1 - wave / 2, "v(rf_in)": 0.5 * drive,
            "v(rf_drive)": drive}


def test_compression_reads_level_and_gain():
    # 10 mV of IF from 10 mV at rf_in is 0 dB; the source is twice rf_in, so -6.02 dB against it
    figures = dict(benches.compression(tone_waves(tone_dbm=-30.0, if_peak=np.sqrt(8 * 50 * 1e-6) / 2)))
    assert figures["tone_dbm"] == pytest.approx(-30.0, abs=0.01)
    assert figures["conversion_gain_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["source_gain_db"] == pytest.approx(-6.02, abs=0.01)
    assert figures["unsettled_windows"] == 0


def test_compression_counts_an_unsettled_tone():
    figures = dict(benches.compression(tone_waves(decay=25e-9)))
    assert figures["unsettled_windows"] == 1


def test_compression_short_run_fails():
    with pytest.raises(MeasureError):
        benches.compression(tone_waves(end=60e-9))


def test_compression_without_source_fails():
    waves = tone_waves()
    del waves["v(rf_drive)"]
    with pytest.raises(RawFileError):
        benches.compression(waves)


@pytest.mark.parametrize("reverse", [False, True])
def test_compression_point_interpolates_in_either_order(reverse):
    levels = [-30.0, -12.0, -6.0, 0.0]
    gains = [10.0, 9.8, 9.5, 8.5]
    if reverse:
        levels, gains = levels[::-1], gains[::-1]

    # 1 dB below 10 dB is 9 dB, halfway from -6 dBm to 0 dBm
    assert compression.compression_point(levels, gains) == pytest.approx(-3.0)


def test_compression_point_none_when_never_compressed():
    assert compression.compression_point([-30.0, -10.0, 0.0], [10.0, 9.9, 9.8]) is None


def test_compression_point_catches_a_factor_of_two():
    # gain halves (-6 dB) by -6 dBm, so 1 dB comes well before it
    point = compression.compression_point([-30.0, -12.0, -6.0], [10.0, 9.5, 4.0])
    assert point == pytest.approx(-12.0 + 6.0 * 0.5 / 5.5)


def compression_post(level, gain):
    return "\n".join([f"tone_dbm = {level}", "if_50mhz_mv = 10", "if_50mhz_dbv = -43", "conversion_gain_db = 5.0",
                      f"source_gain_db = {gain}", "unsettled_windows = 0"]) + "\n"


def test_compression_table_gives_each_corner_and_lists_failures(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(compression, "CORNERS", ("tt", "ss_cold", "ss_hot", "ff_hot"))
    out = tmp_path / "out"
    entries = []
    for corner in compression.CORNERS:
        for level in compression.LEVELS_DBM:
            if corner == "ss_hot" and level == -3.0:
                entries.append(fake_run(out, compression.run_name(corner, level), "compression", corner, 1,
                                        "measure: error: raw file is truncated\n"))
                continue
            gain = 10.0 - (0.5 if level >= -6 else 0.0) - (1.0 if level >= -3 else 0.0)
            entries.append(fake_run(out, compression.run_name(corner, level), "compression", corner, 0,
                                    compression_post(level, gain)))
    (out / "runs.json").write_text(json.dumps({"commit": "abc1234", "config": compression.CONFIG, "runs": entries}))
    doc = tmp_path / "compression.rst"
    status = compression.table(out=str(out), doc=str(doc))
    text = doc.read_text()
    assert status == 1
    assert "failed: ``compression_ss_hot_m3dbm``" in text

    # 1 dB down falls between -6 dBm (9.5 dB) and -3 dBm (8.5 dB), or halfway to 0 dBm without -3 dBm
    assert text.count("     - -4.50") == 3
    assert "   * - ss_hot\n     - 5.00\n     - -3.00" in text


def test_compression_table_without_runs_fails(tmp_path):
    assert compression.table(out=str(tmp_path / "none"), doc=str(tmp_path / "doc.rst")) == 1
