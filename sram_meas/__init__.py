"""Measurements on sram16x16 testbench waveforms."""
