# Block run tests
from pathlib import Path

import pytest

from tsense import blockruns

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
IP = ROOT / "ip"


def pins(cell):
    for line in (IP / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise AssertionError(f"no subcircuit {cell}")


def elements(path):
    # Element lines of a deck body, without trailing comments
    rows = []
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0].isalpha():
            rows.append(words)
    return rows


def instance(rows, cell):
    found = [words for words in rows if words[0].upper().startswith("X") and words[-1] == cell]
    if not found:
        return None
    assert len(found) == 1, f"two instances of {cell}"
    nets = found[0][1:-1]
    names = pins(cell)
    assert len(nets) == len(names), f"{found[0][0]} has {len(nets)} nets, {cell} has {len(names)} pins"
    return dict(zip(names, nets))


def level(rows, net):
    """The level that a source sets on a net, directly or through one resistor."""
    sources = {words[1]: words[3] for words in rows if words[0].upper().startswith("V") and words[2] == "0"}
    if net in sources:
        return sources[net]
    for words in rows:
        if words[0].upper().startswith("R") and net in words[1:3]:
            other = words[2] if words[1] == net else words[1]
            if other in sources:
                return sources[other]
    return None


def test_block_decks_wire_the_normal_range():
    print("blockruns: each deck's leakage cell sits on the range cell as in the core, in the normal range")
    checked = 0
    for path in sorted(DECKS.glob("*.inc")):
        rows = elements(path)
        leak = instance(rows, "tsense_leak")
        if leak is None:
            continue
        switches = instance(rows, "tsense_range")
        assert switches is not None, f"{path.name} places the leakage cell without the range switches"
        for pin in ("sense", "plate", "wide"):
            assert leak[pin] == switches[pin], f"{path.name}: {pin} differs between the two cells"
        assert leak["plate"] != "0" and leak["wide"] != "0", f"{path.name} ties plate or wide to ground"
        assert level(rows, switches["cold"]) == "0", f"{path.name}: cold is not held low"
        assert level(rows, switches["cold_n"]) == "{supply}", f"{path.name}: cold_n is not held high"
        assert level(rows, switches["plate_pre_n"]) == "{supply}", f"{path.name}: the plate precharge is not off"
        checked += 1
    assert checked == 3


def test_release_deck_holds_the_core_in_the_normal_range():
    rows = elements(DECKS / "release.inc")
    core = instance(rows, "tsense_core")
    assert core is not None
    assert level(rows, core["cold"]) == "0"


def test_level_finds_a_source_or_nothing():
    rows = [["VA", "a", "0", "0"], ["RA", "a", "b", "1k"], ["VC", "c", "0", "{supply}"]]
    assert level(rows, "b") == "0"
    assert level(rows, "c") == "{supply}"
    assert level(rows, "d") is None


def test_open_net_fails_the_run():
    print("blockruns: an open net or an error voids a block run")
    clean = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" \
            "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n" \
            "Note: Starting source stepping\nWarning: source stepping failed\n" \
            "Note: Transient op finished successfully\nrelease 25 1.8 5229 5229 2.1 25\n"
    blockruns.check_log("release.sp", clean)
    recovered = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node wide\n" \
                "Note: Dynamic gmin stepping completed\n"
    blockruns.check_log("channel.sp", recovered + clean)
    floating = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node wide\n" \
               "Warning: True gmin stepping failed\nWarning: source stepping failed\n" \
               "Note: Transient op finished successfully\n"
    blockruns.check_log("channel.sp", floating + clean)
    # The release run's operating point with cold left open
    open_net = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node cold\n" \
               "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n" \
               "Warning: singular matrix:  check node cold\nWarning: True gmin stepping failed\n" \
               "Note: Starting source stepping\nWarning: source stepping failed\n" \
               "Note: Transient op started\nNote: Transient op finished successfully\n"
    with pytest.raises(blockruns.BlockRunError, match="check node cold"):
        blockruns.check_log("release.sp", open_net)
    with pytest.raises(blockruns.BlockRunError, match="no such vector"):
        blockruns.check_log("release.sp", "Error: no such vector kick_bias_uv\n" + clean)


def test_sense_grid_spans_the_supply_and_its_margin():
    for supply in (1.62, 1.8, 1.98):
        grid = blockruns.sense_grid(supply)
        assert grid[0] == pytest.approx(blockruns.SENSE_LOW_V)
        assert grid[-1] == pytest.approx(supply + blockruns.SENSE_MARGIN_V, abs=blockruns.SENSE_STEP_V / 2)
        assert grid[1] - grid[0] == pytest.approx(blockruns.SENSE_STEP_V)
