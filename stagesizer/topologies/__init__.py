"""Topologies the loop can size, one module each."""
