import pytest

from sarto import BuildError
from sarto.layout import magic, rules as rule_table, stick, template as template_table
from sarto.layout.draw import draw
from sarto.layout.mag import write_mag
from sarto.library import cell_name
from sarto.sizing.sizes import load_nm


def tap_mag(folder):
    template = template_table.load("s")
    sizes = load_nm("s", "tap")
    layout = draw(stick.parse(stick.stick_path("tap"), sizes), template, rule_table.load(), sizes)
    path = folder / f"{cell_name('s', 'tap')}.mag"
    write_mag(path, template, layout)
    return path


def test_clean_tap_gives_no_drc_error_and_every_output(tmp_path):
    result = magic.run(tap_mag(tmp_path), tmp_path / "run")
    assert result["drc_count"] == 0 and result["drc_errors"] == []
    for name in ("gds", "spice", "lef"):
        assert result[name].stat().st_size > 0
    assert "MACRO sarto_s__tap" in result["lef"].read_text()


def test_narrow_li1_is_counted(tmp_path):
    path = tap_mag(tmp_path)
    text = path.read_text().replace("<< locali >>\n", "<< locali >>\nrect 40 250 60 300\n", 1)
    path.write_text(text)
    result = magic.run(path, tmp_path / "run")
    assert result["drc_count"] >= 1
    assert any("li.1" in error for error in result["drc_errors"])


def test_missing_mag_fails(tmp_path):
    with pytest.raises(BuildError, match="no such layout"):
        magic.run(tmp_path / "absent.mag", tmp_path / "run")


def test_missing_magic_fails(tmp_path, monkeypatch):
    path = tap_mag(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BuildError, match="magic is not on PATH"):
        magic.run(path, tmp_path / "run")
