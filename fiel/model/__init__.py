"""FIEL's loop model: the loop sampled at the clk_acc rate, bit-true with the RTL (fiel/model/logic.py), the DCO
from the corner's measured table, the detector, the divider and the noise sources (fiel/model/loop.py)."""
