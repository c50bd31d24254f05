from adpll.bench_env import BenchError


def failing_runs(failures, decks):
    """A stand-in for deck.run that keeps each deck and fails the first so many."""
    def run(bench, text, name):
        decks.append(text)
        if len(decks) <= failures:
            raise BenchError("ngspice error")
        return name, 1.0
    return run
