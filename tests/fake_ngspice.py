"""A stand-in for ngspice_run.run_deck that answers each deck with a given log"""
from ngspice_run import SimulationError


def fake_run_deck(monkeypatch, module, outcomes):
    """Answer the n-th deck run through module.run_deck with outcomes[n] = (log, failed).

    The log is written beside the deck, as ngspice would; returns the list of the deck texts run.
    """
    decks = []

    def run_deck(deck_path, what, timeout=None):
        decks.append(deck_path.read_text())
        log, failed = outcomes[len(decks) - 1]
        deck_path.with_suffix(".log").write_text(log)
        if failed:
            raise SimulationError(f"{what} failed")
        return log

    monkeypatch.setattr(module, "run_deck", run_deck)
    return decks
