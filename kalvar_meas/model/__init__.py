"""Envelope model of Kalvar: block runs, fitting and the model's own runs."""
