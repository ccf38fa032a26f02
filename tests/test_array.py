# ----------------------------------------------------------------------------
# test_array.py  array8x8 description, decode and scan chain
# ----------------------------------------------------------------------------

from collections import Counter

import pytest

from su130.structures import array
from su130.structures.array import (GATES, LATCHES, ArrayError, check_decode, check_scan, module,
                                    read_description, written)


def entries(cells):
    return [{"address": address, "cell": cell} for address, cell in sorted(cells.items())]


def write(folder, items, name="array8x8"):
    lines = [f'array = "{name}"', "cells = ["]
    for item in items:
        fields = ", ".join(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}"
                           for key, value in item.items())
        lines.append(f"    {{{fields}}},")
    lines.append("]")
    path = folder / "array.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def cells():
    return read_description()


@pytest.fixture(scope="module")
def built(cells):
    return module(cells)


def instance(target, name):
    return next(item for item in target.instances if item.name == name)


# ----------------------------------------------------------------------------
# description
# ----------------------------------------------------------------------------

def test_committed_map_holds_every_type_at_least_four_times(cells):
    counts = Counter(cells.values())
    assert set(counts) == set(LATCHES + GATES)
    assert min(counts.values()) >= 4
    assert sum(counts[cell] for cell in LATCHES) == 32


def test_latches_and_gates_alternate_as_a_checkerboard(cells):
    for address, cell in cells.items():
        assert (cell in LATCHES) == ((address // 8 + address % 8) % 2 == 0)


def test_rewritten_description_reads_back(tmp_path, cells):
    assert read_description(write(tmp_path, entries(cells))) == cells


def test_missing_cell_type_fails(tmp_path, cells):
    changed = {address: "su_dlxtp_1" if cell == "su_dlrtp_1" else cell
               for address, cell in cells.items()}
    with pytest.raises(ArrayError, match="su_dlrtp_1 is at 0 addresses, fewer than 4"):
        read_description(write(tmp_path, entries(changed)))


def retyped(cells, cell, keep, into):
    """The map with all but `keep` of a type's addresses given to another."""
    changed, kept = dict(cells), 0
    for address in sorted(changed):
        if changed[address] == cell:
            kept += 1
            if kept > keep:
                changed[address] = into
    return changed


def test_four_of_a_type_pass(tmp_path, cells):
    changed = retyped(cells, "su_sdlclkp_1", 4, "su_dlclkp_1")
    assert Counter(read_description(write(tmp_path, entries(changed))).values())[
        "su_sdlclkp_1"] == 4


def test_three_of_a_type_fail(tmp_path, cells):
    changed = retyped(cells, "su_sdlclkp_1", 3, "su_dlclkp_1")
    with pytest.raises(ArrayError, match="su_sdlclkp_1 is at 3 addresses, fewer than 4"):
        read_description(write(tmp_path, entries(changed)))


def test_duplicated_address_fails(tmp_path, cells):
    items = entries(cells)
    items[7]["address"] = 6
    with pytest.raises(ArrayError, match="address 6 is given twice"):
        read_description(write(tmp_path, items))


@pytest.mark.parametrize("address", [64, -1])
def test_address_outside_the_array_fails(tmp_path, cells, address):
    items = entries(cells)
    items[-1]["address"] = address
    with pytest.raises(ArrayError, match=f"address {address}, outside 0 to 63"):
        read_description(write(tmp_path, items))


def test_address_left_empty_fails(tmp_path, cells):
    with pytest.raises(ArrayError, match=r"addresses \[63\] hold no cell"):
        read_description(write(tmp_path, entries(cells)[:-1]))


def test_latch_in_place_of_a_clock_gate_fails(tmp_path, cells):
    changed = {**cells, 1: "su_dlxtp_1"}
    with pytest.raises(ArrayError, match="33 latches, not 32"):
        read_description(write(tmp_path, entries(changed)))


def test_unknown_cell_fails(tmp_path, cells):
    items = entries(cells)
    items[0]["cell"] = "nokit_dlxtp_1"
    with pytest.raises(ArrayError, match="address 0 is 'nokit_dlxtp_1'"):
        read_description(write(tmp_path, items))


def test_description_of_another_array_fails(tmp_path, cells):
    with pytest.raises(ArrayError, match="not a description of array8x8"):
        read_description(write(tmp_path, entries(cells), name="array4x4"))


def test_missing_description_fails(tmp_path):
    with pytest.raises(ArrayError, match="no array description"):
        read_description(tmp_path / "none.toml")


def test_garbled_description_fails(tmp_path):
    path = tmp_path / "array.toml"
    path.write_text('array = "array8x8"\ncells = [{address = 0, cell = \n')
    with pytest.raises(ArrayError, match="array.toml"):
        read_description(path)


# ----------------------------------------------------------------------------
# decode
# ----------------------------------------------------------------------------

def test_every_address_opens_its_own_cell_alone(built, cells):
    check_decode(built, cells)
    assert [written(built, address) for address in range(64)] == [[address]
                                                                   for address in range(64)]


def test_nothing_opens_without_the_strobe_or_with_the_clock_high(built):
    for address in (0, 21, 63):
        assert written(built, address, write=False) == []
        assert written(built, address, clock=True) == []


def swap_inputs(target, first, second):
    """Exchanges two address bits at every decoder gate of the module."""
    names = {f"address{first}": f"address{second}", f"address{second}": f"address{first}",
             f"address{first}_n": f"address{second}_n",
             f"address{second}_n": f"address{first}_n"}
    for item in target.instances:
        if item.name.endswith("_decode"):
            item.pins = {pin: names.get(net, net) for pin, net in item.pins.items()}


def test_column_bits_in_reverse_order_are_caught(cells):
    target = module(cells)
    swap_inputs(target, 0, 2)
    with pytest.raises(ArrayError, match=r"address 1 \(row 0, column 1\) opens \[4\]"):
        check_decode(target, cells)


def test_row_bits_in_reverse_order_are_caught(cells):
    target = module(cells)
    swap_inputs(target, 3, 5)
    with pytest.raises(ArrayError, match=r"address 8 \(row 1, column 0\) opens \[32\]"):
        check_decode(target, cells)


def test_row_and_column_fields_exchanged_are_caught(cells):
    target = module(cells)
    for bit in range(3):
        swap_inputs(target, bit, bit + 3)
    with pytest.raises(ArrayError, match=r"address 1 \(row 0, column 1\) opens \[8\]"):
        check_decode(target, cells)


def test_swapped_row_decoder_outputs_are_caught(cells):
    target = module(cells)
    first, second = instance(target, "row2_decode"), instance(target, "row5_decode")
    first.pins["Y"], second.pins["Y"] = second.pins["Y"], first.pins["Y"]
    with pytest.raises(ArrayError, match=r"address 16 \(row 2, column 0\) opens \[40\]"):
        check_decode(target, cells)


def test_cell_other_than_the_description_is_caught(built, cells):
    with pytest.raises(ArrayError, match="cell0 is a su_dlxtp_1, the description has "
                                         "su_dlxtn_1 at address 0"):
        check_decode(built, {**cells, 0: "su_dlxtn_1"})


# ----------------------------------------------------------------------------
# scan chain
# ----------------------------------------------------------------------------

def test_scan_chain_reads_every_address_in_order(built, cells):
    check_scan(built, cells)


def test_flops_capturing_each_other_cell_are_caught(cells):
    target = module(cells)
    first, second = instance(target, "scan3_select"), instance(target, "scan4_select")
    first.pins["A0"], second.pins["A0"] = second.pins["A0"], first.pins["A0"]
    with pytest.raises(ArrayError, match="scan position 3 captures address 4"):
        check_scan(target, cells)


def test_chain_that_skips_a_flop_is_caught(cells):
    target = module(cells)
    instance(target, "scan10_select").pins["A1"] = "scan12_q"
    with pytest.raises(ArrayError, match="scan position 11 captures address 12"):
        check_scan(target, cells)


def test_chain_not_started_at_scan_in_is_caught(cells):
    target = module(cells)
    instance(target, "scan63_select").pins["A1"] = "data"
    with pytest.raises(ArrayError, match="starts at data, not scan_in"):
        check_scan(target, cells)


# ----------------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------------

def test_clock_gates_take_the_test_clock_ored_with_their_write_select(built, cells):
    for address, cell in cells.items():
        if cell in GATES:
            select = instance(built, f"cell{address}_select")
            assert select.cell == "su_nand2_1"
            assert instance(built, f"cell{address}").pins["CLK"] == select.pins["Y"]


def test_reset_and_scan_enable_reach_their_own_cells(built, cells):
    for address, cell in cells.items():
        pins = instance(built, f"cell{address}").pins
        assert (pins.get("RESET_B") == "reset_line") == (cell == "su_dlrtp_1")
        assert (pins.get("SCE") == "sce_line") == (cell == "su_sdlclkp_1")


def test_array_design_runs_both_checks():
    target = array.design()
    assert len([item for item in target.instances if item.cell == "su_mux2_1"]) == 64
