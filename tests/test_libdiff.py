# Liberty comparison tests

import pytest

from bitrue.timing import libdiff
from bitrue.timing.liberty import LibertyError


def table(name, values):
    rows = ", ".join(f'"{a}, {b}"' for a, b in values)
    return (f'{name} (T) {{ index_1 ("0.1, 0.2"); index_2 ("0.001, 0.01"); values ({rows}); }}\n')


def library(delay=0.1, slew=0.05, energy=0.004, fall_delay=0.1, when=True, extra=""):
    """A one-cell library whose first grid point of cell_rise, rise_transition and rise_power is given."""
    condition = 'when : "B";' if when else ""
    timing = (table("cell_rise", [(delay, 0.2), (0.3, 0.4)]) + table("cell_fall", [(fall_delay, 0.2), (0.3, 0.4)])
              + table("rise_transition", [(slew, 0.1), (0.1, 0.2)])
              + table("fall_transition", [(0.05, 0.1), (0.1, 0.2)]))
    power = table("rise_power", [(energy, 0.005), (0.006, 0.007)]) + table("fall_power", [(0.001, 0.001),
                                                                                          (0.001, 0.001)])
    return (f"library (x) {{\n cell (c) {{\n  pin (Y) {{\n   direction : output;\n"
            f'   timing () {{ related_pin : "A"; {condition}\n{timing}{extra}   }}\n'
            f'   internal_power () {{ related_pin : "A"; {condition}\n{power}   }}\n'
            f"  }}\n }}\n}}\n")


def compare(tmp_path, before, after):
    (tmp_path / "before.lib").write_text(before)
    (tmp_path / "after.lib").write_text(after)
    return libdiff.differences(tmp_path / "before.lib", tmp_path / "after.lib")


def outside(found):
    return [d for d in found if not d.within()]


def test_identical_libraries_agree(tmp_path):
    print("libdiff: a library against itself")
    found = compare(tmp_path, library(), library())
    assert len(found) == 6 * 4 and not outside(found)


def test_delay_just_past_both_bounds_fails(tmp_path):
    print("libdiff: 100 ps delay moved by 0.49 ps passes, by 0.51 ps fails")
    assert not outside(compare(tmp_path, library(delay=0.1), library(delay=0.10049)))
    found = outside(compare(tmp_path, library(delay=0.1), library(delay=0.10051)))
    assert [(d.kind, d.where) for d in found] == [("cell_rise", "c A when B [0][0]")]


def test_small_delay_passes_by_its_picosecond_bound(tmp_path):
    print("libdiff: 20 ps slew moved by 0.45 ps passes (2.25 %), by 0.55 ps fails")
    assert not outside(compare(tmp_path, library(slew=0.02), library(slew=0.02045)))
    assert outside(compare(tmp_path, library(slew=0.02), library(slew=0.02055)))


def test_energy_just_past_both_bounds_fails(tmp_path):
    print("libdiff: 20 fJ moved by 1.99 fJ passes (9.95 %), by 2.01 fJ fails")
    assert not outside(compare(tmp_path, library(energy=0.02), library(energy=0.02199)))
    assert outside(compare(tmp_path, library(energy=0.02), library(energy=0.02201)))
    print("libdiff: 4 fJ moved by 0.99 fJ passes (25 %), by 1.01 fJ fails")
    assert not outside(compare(tmp_path, library(energy=0.004), library(energy=0.00499)))
    assert outside(compare(tmp_path, library(energy=0.004), library(energy=0.00501)))


def test_largest_is_taken_in_both_orders(tmp_path):
    print("libdiff: the greater of two moved delays is reported, whichever table holds it")
    found = compare(tmp_path, library(), library(delay=0.103, fall_delay=0.102))
    assert libdiff.largest(found, "cell_rise").size == pytest.approx(3e-12, rel=1e-6, abs=0)
    found = compare(tmp_path, library(delay=0.103), library(delay=0.1))
    assert libdiff.largest(found, "cell_rise").size == pytest.approx(3e-12, rel=1e-6, abs=0)
    found = compare(tmp_path, library(fall_delay=0.105), library(fall_delay=0.1, delay=0.102))
    assert libdiff.largest(found, "cell_fall").size == pytest.approx(5e-12, rel=1e-6, abs=0)
    assert libdiff.largest(found, "cell_rise").size == pytest.approx(2e-12, rel=1e-6, abs=0)


def test_other_arcs_fail(tmp_path):
    print("libdiff: an arc under another condition is no match")
    with pytest.raises(LibertyError, match="other tables"):
        compare(tmp_path, library(), library(when=False))


def test_extra_table_fails(tmp_path):
    print("libdiff: a second cell_rise in one timing group")
    with pytest.raises(LibertyError, match="2 cell_rise groups"):
        compare(tmp_path, library(), library(extra=table("cell_rise", [(0.1, 0.2), (0.3, 0.4)])))


def test_garbled_values_fail(tmp_path):
    print("libdiff: a value that is no number")
    with pytest.raises(LibertyError, match="can't read cell_rise"):
        compare(tmp_path, library(), library().replace('values ("0.1, 0.2"', 'values ("0.1x, 0.2"', 1))


def test_missing_file_fails(tmp_path):
    print("libdiff: no such file")
    with pytest.raises(LibertyError, match="no Liberty file"):
        libdiff.differences(tmp_path / "none.lib", tmp_path / "none.lib")
