"""Wilrot's measurement code: figures from the sampled OUT values and switch-gate states of a run."""
