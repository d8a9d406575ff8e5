# ----------------------------------------------------------------------------
# test_design_config.py   Design-bench configuration writer
# ----------------------------------------------------------------------------

import re

import pytest

from benches import design_config


def benches_of(text):
    return re.findall(r'\[\[bench\]\]\s*\nname\s*=\s*"([^"]+)"', text)


def test_design_benches_added(tmp_path):
    output = tmp_path / "pll.toml"
    assert design_config.main([str(output), "--benches", "gm ctrl"]) == 0
    text = output.read_text()
    assert benches_of(text)[-2:] == ["gm", "ctrl"]
    assert 'deck    = "benches/ctrl.sp"' in text
    assert "lock_full" not in text


def test_loop_full_copies_the_settle_cells(tmp_path):
    output = tmp_path / "pll.toml"
    assert design_config.main([str(output), "--loop-full"]) == 0
    text = output.read_text()
    assert benches_of(text)[-1] == "lock_full"
    full = text[text.index('name    = "lock_full"'):]
    assert 'command = "python3 benches/settle.py --stage full"' in full
    settle = text[text.index('name    = "settle"'):]
    cells = re.search(r"cell\s*=\s*\[(.*?)\]", settle, re.S).group(1)
    assert re.search(r"cell\s*=\s*\[(.*?)\]", full, re.S).group(1) == cells
    assert '"ring"' in cells and '"clockgate"' in cells


def test_agreement_is_no_longer_an_option(tmp_path):
    with pytest.raises(SystemExit):
        design_config.main([str(tmp_path / "pll.toml"), "--agreement"])


@pytest.mark.parametrize("arguments", [[], ["--benches", " , "], ["--benches", "nokit"]])
def test_nothing_or_a_missing_deck_fails(tmp_path, arguments):
    with pytest.raises(SystemExit):
        design_config.main([str(tmp_path / "pll.toml")] + arguments)
