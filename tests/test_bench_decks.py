# ==================================================================================================
# test_bench_decks.py
# What every bench deck does with a missing cell
# ==================================================================================================
from pathlib import Path

import pytest

from deckrun import DeckError, run

ROOT  = Path(__file__).resolve().parents[1]
DECKS = sorted((ROOT / "benches").glob("*/*.sp"))


def test_the_decks_are_found():
    assert len(DECKS) >= 3


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: f"{deck.parent.name}/{deck.stem}")
def test_missing_cell_fails(tmp_path, deck):
    with pytest.raises(DeckError):
        run(deck, ".subckt other A\n.ends\n", tmp_path)
