# Bench-deck rule cases

Each deck here breaks one part of the bench-deck rule (design review W4, X2), or keeps to it, for
`tests/test_bench_decks.py`. They are read, never simulated. The test lists the kind of finding
that each case must give.

A case's `.include` of a bench-side file is read from benches/, as the test reads the bench decks.
