import pytest

from layout.merge_fingers import main, merge

FINGER = "ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0"
MIRRORED = "ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0"


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def test_fingers_with_swapped_drain_and_source_merge():
    lines = [".subckt cell a b g vss",
             f"X0 a g b vss sg13_lv_nmos {FINGER}",
             f"X1 b g a vss sg13_lv_nmos {MIRRORED}",
             "C0 a vss 1.5f",
             ".ends"]
    merged = merge(lines)
    assert devices(merged) == [f"X0 a g b vss sg13_lv_nmos {FINGER} m=2"]
    assert "C0 a vss 1.5f" in merged and merged[-1] == ".ends"


def test_swap_keeps_the_junctions_on_their_nets():
    # 0.19p sits on b, the drain; written with a as the drain, it must stay on b as the source
    lines = [f"X0 b g a vss sg13_lv_nmos {FINGER}", f"X1 b g a vss sg13_lv_nmos {FINGER}"]
    assert devices(merge(lines)) == [f"X0 a g b vss sg13_lv_nmos {MIRRORED} m=2"]


def test_fingers_that_differ_stay_apart():
    lines = [f"X0 a g b vss sg13_lv_nmos {FINGER}",
             f"X1 a g b vss sg13_lv_nmos {FINGER.replace('as=0.34p', 'as=0.19p')}",
             f"X2 a h b vss sg13_lv_nmos {FINGER}",
             f"X3 a g b vss sg13_lv_pmos {FINGER}",
             f"X4 a g b vss sg13_lv_nmos {FINGER.replace('l=0.13u', 'l=0.2u')}",
             f"X5 a g b vss sg13_lv_nmos {FINGER}"]
    merged = devices(merge(lines))
    assert len(merged) == 5
    assert merged[0].endswith("m=2")
    assert all(line.endswith("m=1") for line in merged[1:])


def test_multipliers_add():
    lines = [f"X0 a g b vss sg13_lv_nmos {FINGER} m=3", f"X1 a g b vss sg13_lv_nmos {FINGER}"]
    assert devices(merge(lines))[0].endswith("m=4")


def test_continuation_lines_are_joined():
    lines = ["X0 a g b vss sg13_lv_nmos ad=0.19p pd=1.38u", "+ as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0",
             f"X1 a g b vss sg13_lv_nmos {FINGER}"]
    assert devices(merge(lines)) == [f"X0 a g b vss sg13_lv_nmos {FINGER} m=2"]


@pytest.mark.parametrize("line", [
    "X0 a g b vss sg13_lv_nmos pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u",
    "X0 a g b vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l",
    "X0 a g b vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=wide l=0.13u",
])
def test_garbled_transistor_fails(line):
    with pytest.raises(ValueError):
        merge([line])


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing here\n")
    with pytest.raises(SystemExit):
        main([str(source), str(tmp_path / "out.spice")])


def test_written_file_names_its_generator(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(f".subckt cell a b g vss\nX0 a g b vss sg13_lv_nmos {FINGER}\n"
                      f"X1 a g b vss sg13_lv_nmos {FINGER}\n.ends\n")
    merged = tmp_path / "merged.spice"
    main([str(source), str(merged)])
    lines = merged.read_text().splitlines()
    assert lines[0].startswith("* written by layout/merge_fingers.py")
    assert lines[2] == f"X0 a g b vss sg13_lv_nmos {FINGER} m=2"
