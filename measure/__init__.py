"""Figures of the GRISA benches, computed from the files their decks write."""
