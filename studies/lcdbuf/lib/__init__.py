"""Decks and ngspice runs shared by the lcdbuf studies."""
