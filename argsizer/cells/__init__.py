"""Leaf cells: netlist, layout drawing and footprint of each"""
