"""sunward-rx bench measurements: waveform figures, bench plans, fits and plots.

The benches call these modules with PYTHONPATH holding both `model` (the lane
model, package sunward_rx) and `benches/python` (this package).
"""
