"""state_at_code: a power-up state moved to another trim code."""

from argontone.spice import state_at_code


def state_of_code(code):
    """A made-up state whose bit nets show each bit's value, and two analog nets."""
    state = {"xdut.x": 1.08, "xdut.xcore.level": 1.75}
    for bit in range(6):
        value = (code >> bit) & 1
        state[f"trim{bit}"] = 1.2 * value
        state[f"xdut.d{bit}"] = 2.5 * value
        state[f"xdut.xshift{bit}.set"] = 2.5 * (1 - value)
        state[f"xdut.xctrl.xb{bit}.net1"] = 1.2 * (1 - value)
        state[f"xdut.xctrl.xbb{bit}.net1"] = 0.6 * value
        state[f"xdut.xdac.tail{bit}"] = 1.3 + 0.2 * value
        for unit in range(1, 2 ** bit + 1):
            state[f"xdut.xdac.xbit{bit}_{unit:02d}.mid"] = 0.5 + 0.1 * value
    return state


def test_bits_follow_the_new_code():
    moved = state_at_code(state_of_code(32), 32, 26)
    assert moved == state_of_code(26)


def test_analog_nets_kept():
    moved = state_at_code(state_of_code(32), 32, 0)
    assert moved["xdut.x"] == 1.08
    assert moved["xdut.xcore.level"] == 1.75


def test_missing_value_left_out():
    # Code 63 has no bit at 0, so nets of bits cleared in code 0 have no example.
    moved = state_at_code(state_of_code(63), 63, 0)
    assert "trim0" not in moved
    assert "xdut.xdac.xbit5_32.mid" not in moved
    assert moved["xdut.x"] == 1.08
