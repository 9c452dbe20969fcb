"""model/records.py: the word walk through every transition, and its chunks."""
from model import records


def test_the_walk_holds_every_transition_once():
    for n in (3, 64):
        walk = records.euler_words(n)
        pairs = list(zip(walk, walk[1:]))
        assert len(pairs) == n * n and len(set(pairs)) == n * n
        assert walk[0] == 0 and walk[-1] == 0


def test_chunks_overlap_by_one_word_and_lose_no_step():
    walk = records.euler_words(8)                 # 65 words, 64 steps
    pieces = records.chunks(walk, size=10)
    steps = [p for piece in pieces for p in zip(piece, piece[1:])]
    assert steps == list(zip(walk, walk[1:]))
    assert all(a[-1] == b[0] for a, b in zip(pieces, pieces[1:]))
    assert max(len(p) for p in pieces) == 11
