"""Sizing tool and netlist writers of the phase ADC front end."""
