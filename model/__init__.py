"""Kutani's loop model: parameters (params), MASH equations (mash), the edge-by-edge loop (loop), the
linear transfer functions (transfer), calibration (cal), the model's rows (rows), the step responses for
the comparison with transistors (step) and the phase-noise plot (plot_noise)."""
