"""Post scripts of the Kalvar benches, one a bench."""
