"""Synthesiser and library of STSCL cells for IHP SG13G2."""
