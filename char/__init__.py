"""Characterisation and timing views: ngspice runs on the extracted cells, Liberty and Verilog."""
