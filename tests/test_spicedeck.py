import pytest

from spicedeck import inline, run


def test_inline_writes_nested_includes_and_the_root(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "inner.spice").write_text("r1 a b {r}\n.include $ROOT/spice/leaf.spice\n")
    (tmp_path / "spice" / "leaf.spice").write_text("c1 b 0 1p\n.model m d_cosim(sim_args=[\"$ROOT/build/x.vvp\"])\n")
    (tmp_path / "top.spice").write_text("* top\n  .INCLUDE $ROOT/spice/inner.spice\nv1 a 0 1\n")
    text = inline("top.spice", root=str(tmp_path))
    assert text.splitlines() == ["* top", "r1 a b {r}", "c1 b 0 1p", f".model m d_cosim(sim_args=[\"{tmp_path}/build/x.vvp\"])", "v1 a 0 1"]


def test_inline_fails_on_a_missing_include(tmp_path):
    (tmp_path / "top.spice").write_text(".include $ROOT/spice/absent.spice\n")
    with pytest.raises(FileNotFoundError):
        inline("top.spice", root=str(tmp_path))


def test_run_passes_a_deck_that_ends_and_fails_one_that_errs(tmp_path):
    good = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert run(str(tmp_path), "good", good) >= 0.0
    assert "v(b) = 5" in (tmp_path / "good.log").read_text()
    broken = "divider\nv1 a 0 1\nx1 a 0 nosuch\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        run(str(tmp_path), "broken", broken)
