"""Ladder synthesis and waveform measurement for magpie-ladder."""
