"""Bit-slice description and checks of the pitch-matched datapath."""
