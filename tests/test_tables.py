# ---------------------------------------------------------------------------
# test_tables.py    table loader lookups on synthetic tables
# ---------------------------------------------------------------------------

import pytest

from fultap.tables import DelayTable, GmIdTable, GMID_COLUMNS


def write_gmid(path, columns=GMID_COLUMNS):
    lines = ["# synthetic", ",".join(columns)]
    # gm/ID rises to 20 at 0.3 V, then falls 1 per 10 mV; id_per_w 1 uA/um per 10 mV above 0.3 V
    for step in range(-5, 11):
        vgs     = 0.3 + 0.01 * step
        gm_id   = 20 - abs(step)
        current = max(step, 0.5) * 1.0
        row = {"corner": "tt", "L_um": 0.5, "vgs_v": vgs, "id_per_w_ua_um": current, "gm_id": gm_id,
               "gds_id": 0.1, "gm_gds": 200, "vth_v": 0.4, "vdsat_v": 0.1, "cgg_per_w_ff_um": 1.0,
               "ft_hz": 1e9}
        lines.append(",".join(str(row[name]) for name in columns))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_delay(path):
    path.write_text("# synthetic\n"
                    "corner,wn_um,wp_um,cload_ff,tplh_ps,tphl_ps,rise_ps,fall_ps\n"
                    "tt,1,2,10,20,30,15,15\n"
                    "tt,1,2,110,120,80,95,95\n")
    return path


def test_width_for_current(tmp_path):
    table = GmIdTable(write_gmid(tmp_path / "gmid.csv"))

    # gm/ID 15 sits at step 5: 5 uA/um, so 20 uA needs 4 um
    assert table.width_um("tt", 0.5, 15, 20e-6) == pytest.approx(4.0)
    assert table.vgs("tt", 0.5, 15) == pytest.approx(0.35)
    assert table.at_gm_id("tt", 0.5, 12.5, "id_per_w_ua_um") == pytest.approx(7.5)


def test_gm_id_out_of_range(tmp_path):
    table = GmIdTable(write_gmid(tmp_path / "gmid.csv"))
    with pytest.raises(ValueError):
        table.vgs("tt", 0.5, 25)
    with pytest.raises(KeyError):
        table.vgs("ss_cold", 0.5, 15)


def test_delay_interpolation_and_worst(tmp_path):
    table = DelayTable(write_delay(tmp_path / "delay.csv"))
    assert table.at_load("tt", 1, 60, "tplh_ps") == pytest.approx(70)
    # tphl is worse at light load, tplh at heavy load
    assert table.worst_delay_ps("tt", 1, 10) == pytest.approx(30)
    assert table.worst_delay_ps("tt", 1, 110) == pytest.approx(120)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        GmIdTable(tmp_path / "absent.csv")


def test_missing_column_raises(tmp_path):
    columns = [name for name in GMID_COLUMNS if name != "gm_id"]
    with pytest.raises(ValueError, match="gm_id"):
        GmIdTable(write_gmid(tmp_path / "gmid.csv", columns))


def test_ragged_row_raises(tmp_path):
    path = write_delay(tmp_path / "delay.csv")
    path.write_text(path.read_text() + "tt,1,2\n")
    with pytest.raises(ValueError):
        DelayTable(path)


def test_generated_tables_load():
    nmos = GmIdTable.nmos()
    width = nmos.width_um("tt", 0.5, 15, 10e-6)
    assert 0.5 < width < 20
