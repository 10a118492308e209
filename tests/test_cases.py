"""Test case generator tests."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
import gen_cases  # noqa: E402


def _refused(masks):
    keep = gen_cases.ADDR_MASKS
    gen_cases.ADDR_MASKS = masks
    try:
        gen_cases.check_addr_data()
    except SystemExit:
        return True
    finally:
        gen_cases.ADDR_MASKS = keep
    return False


def test_addr_rule_holds_for_the_project_masks():
    gen_cases.check_addr_data()
    data = [gen_cases.addr_data(w) for w in range(32)]
    assert len(set(data)) == 32
    for w in range(32):
        for i in range(5):
            assert bin(data[w] ^ data[w ^ (1 << i)]).count("1") >= 4, (w, i)


def test_addr_rule_refuses_a_three_lane_mask():
    assert _refused((0x1D, 0x6A, 0xB4, 0xC7, 0x07))


def test_addr_rule_refuses_dependent_masks():
    m = gen_cases.ADDR_MASKS
    assert _refused((m[0], m[1], m[2], m[3], m[0] ^ m[1]))


def test_addr_rule_refuses_four_masks():
    assert _refused(gen_cases.ADDR_MASKS[:4])


def test_word_cells_map_a0_to_the_half_and_a4_1_to_the_row():
    assert gen_cases.word_cells(31)[0] == (15, 1)
    assert gen_cases.word_cells(30)[3] == (15, 6)
    assert gen_cases.word_cells(1)[7] == (0, 15)
