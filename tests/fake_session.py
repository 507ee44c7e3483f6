"""Stand-in for an ngspice session in bisection tests"""

from pathlib import Path

from aft_clock import spice
from aft_clock.benches.constraint import RESOLUTION

PS = 1e-12

# Rounding of the bisection midpoints may add a few ulps to the final bracket
SLACK = 1e-9 * RESOLUTION


class FakeSession:
    """Stands in for spice.Session and answers every transient from a made-up cell, which
    returns the observed output and the output stage's gate."""

    def __init__(self, fake, output, storage, deck_text, folder):
        self.fake = fake
        self.expected = [fake.bench.node(output), fake.bench.node(storage)]
        self.deck = Path(folder) / "deck.sp"
        self.sources = {}
        self.transients = 0
        self.closed = False

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        return False

    def alter_pwl(self, source, points):
        self.sources[source] = list(points)

    def tran(self, step, stop, vectors, label):
        if list(vectors) != self.expected:
            raise AssertionError("transient asks for %s, not %s" % (vectors, self.expected))
        self.transients += 1
        return self.fake.respond(self.sources, step, stop, vectors)

    def close(self, check=True):
        self.closed = True

    def usage(self):
        return {"processes": 1, "analyses": {"tran": self.transients}, "cpu_seconds": 0.0}


def install(monkeypatch, fake, output, storage):
    """Replace spice.Session by fake sessions; returns the list of those started."""
    sessions = []

    def start(deck_text, folder):
        session = FakeSession(fake, output, storage, deck_text, folder)
        sessions.append(session)
        return session

    monkeypatch.setattr(spice, "Session", start)
    return sessions


def assert_bisected(value, boundary):
    assert boundary - SLACK <= value <= boundary + RESOLUTION + SLACK, (
        "value %.4f ps is not within the resolution above %.4f ps" % (value / PS, boundary / PS))
