import numpy as np
import pytest

from denvmod import overdrive, post, tone

FREQUENCY = overdrive.FREQUENCY_HZ


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        header.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


LISTING = """\
     1 : denvmod overdrive
   111 : q.xdut.xq1.qnpn13g2 col base 0 xdut.xq1.s1 xdut.xq1.t xdut.xq1:npn13g2_nx_vbic dtemp=0 m=1
   112 : q.xdut.xq2.qnpn13g2 col2 base2 emit2 xdut.xq2.s1 xdut.xq2.t xdut.xq2:npn13g2_nx_vbic dtemp=0 m=1
   575 : n.xdut.xm1.nsg13_lv_nmos drain gate 0 0 xdut.xm1:sg13g2_lv_nmos_psp w=1e-06 l=1.3e-07
   576 : n.xdut.xm2.nsg13_lv_pmos 0 gate vdd vdd xdut.xm2:sg13g2_lv_pmos_psp w=1e-06 l=1.3e-07
   577 : n.xdut.xr1.rppd col vdd xdut.xr1:rppd_r3 w=1e-06 l=1e-06
   816 : r.xdut.r1 col vdd 1k
"""


def sample_wave(points=6000, cycles=60, swing=0.3, supply_ma=10.0):
    time = np.linspace(0, cycles / FREQUENCY, points)
    phase = 2 * np.pi * FREQUENCY * time
    return {"time": time,
            "v(col)": 1.2 + swing * np.cos(phase), "v(base)": 0.85 + 0.02 * np.cos(phase),
            "v(col2)": np.full(points, 1.0), "v(base2)": np.full(points, 0.8), "v(emit2)": np.full(points, 1.1),
            "v(drain)": 1.2 + 0.5 * np.cos(phase), "v(gate)": np.full(points, -0.1),
            "v(vdd)": np.full(points, 1.2),
            "i(vdd)": -1e-3 * (supply_ma + 2 * np.cos(phase)),
            "v(out_p)": 1.2 + 0.1 * np.cos(phase), "v(out_n)": 1.2 - 0.1 * np.cos(phase)}


def run_folder(tmp_path, wave=None, listing=LISTING, supply_ss_ma=8.0):
    write_raw(tmp_path / "overdrive.raw", wave or sample_wave())
    (tmp_path / "listing.txt").write_text(listing)
    (tmp_path / "run.log").write_text(f"lo_dbm = -12\nsupply_ss_ma = {supply_ss_ma}\n")
    return tmp_path


def test_raw_round_trip(tmp_path):
    wave = sample_wave(points=50)
    write_raw(tmp_path / "a.raw", wave)
    read = overdrive.read_raw(tmp_path / "a.raw")
    assert set(read) == set(wave)
    assert np.array_equal(read["v(col)"], wave["v(col)"])


def test_raw_truncated_fails(tmp_path):
    write_raw(tmp_path / "a.raw", sample_wave(points=50))
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "a.raw").write_bytes(data[:-8])
    with pytest.raises(post.PostError):
        overdrive.read_raw(tmp_path / "a.raw")


def test_raw_missing_fails(tmp_path):
    with pytest.raises(post.PostError):
        overdrive.read_raw(tmp_path / "none.raw")


def test_devices_from_listing(tmp_path):
    (tmp_path / "listing.txt").write_text(LISTING)
    npn, mos = overdrive.read_devices(tmp_path / "listing.txt")
    assert npn == [("q.xdut.xq1.qnpn13g2", "col", "base", "0"), ("q.xdut.xq2.qnpn13g2", "col2", "base2", "emit2")]
    assert [device[0] for device in mos] == ["n.xdut.xm1.nsg13_lv_nmos", "n.xdut.xm2.nsg13_lv_pmos"]
    assert mos[1][1:] == ("0", "gate", "vdd", "vdd")


def test_listing_without_mos_fails(tmp_path):
    (tmp_path / "listing.txt").write_text("\n".join(line for line in LISTING.splitlines() if " n." not in line))
    with pytest.raises(post.PostError):
        overdrive.read_devices(tmp_path / "listing.txt")


def test_known_voltages(tmp_path):
    result = overdrive.figures(run_folder(tmp_path))
    # npn 1: collector 1.2 + 0.3 cos, emitter at ground; npn 2 has its emitter above its collector
    assert result["vce_max_v"] == pytest.approx(1.5, abs=1e-3)
    assert result["vcb_max_v"] == pytest.approx(0.35 + 0.28, abs=1e-3)
    assert result["veb_max_v"] == pytest.approx(0.3, abs=1e-6)
    # nmos: drain 1.2 + 0.5 cos against a gate at -0.1
    assert result["mos_pair_max_v"] == pytest.approx(1.8, abs=1e-3)
    assert result["npn_devices"] == 2 and result["mos_devices"] == 2


def test_supply_and_output(tmp_path):
    result = overdrive.figures(run_folder(tmp_path, supply_ss_ma=8.0))
    assert result["supply_mean_ma"] == pytest.approx(10.0, rel=1e-3)
    assert result["supply_ratio"] == pytest.approx(1.25, rel=1e-3)
    # 0.2 v differential peak into 100 ohm is 0.2 mW
    assert result["out_dbm"] == pytest.approx(10 * np.log10(0.2), abs=0.01)


def test_worst_device_either_order(tmp_path):
    wave = sample_wave()
    wave["v(col2)"] = np.full(wave["time"].size, 1.7)
    first = overdrive.figures(run_folder(tmp_path, wave))
    assert first["vce_max_v"] == pytest.approx(1.5, abs=1e-3)
    wave["v(col2)"] = np.full(wave["time"].size, 2.7)
    second = overdrive.figures(run_folder(tmp_path, wave))
    assert second["vce_max_v"] == pytest.approx(1.6, abs=1e-3)


def test_missing_node_fails(tmp_path):
    wave = sample_wave()
    del wave["v(gate)"]
    with pytest.raises(post.PostError):
        overdrive.figures(run_folder(tmp_path, wave))


def test_short_window_fails(tmp_path):
    with pytest.raises(tone.ToneError):
        overdrive.figures(run_folder(tmp_path, sample_wave(cycles=30)))


def test_missing_small_signal_current_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "run.log").write_text("lo_dbm = -12\n")
    with pytest.raises(post.PostError):
        overdrive.figures(folder)


def test_rising_supply_fails(tmp_path):
    wave = sample_wave()
    wave["i(vdd)"] = wave["i(vdd)"] * (1 + 2e8 * wave["time"])
    with pytest.raises(post.PostError, match="rose"):
        overdrive.figures(run_folder(tmp_path, wave))


def test_falling_supply_is_read(tmp_path):
    wave = sample_wave()
    wave["i(vdd)"] = wave["i(vdd)"] * (1 - 2e8 * wave["time"])
    assert overdrive.figures(run_folder(tmp_path, wave))["supply_window_change"] < -0.1
