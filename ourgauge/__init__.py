"""Sizing of the og_vref bandgap reference and buffer on SKY130."""
