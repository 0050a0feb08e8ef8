"""leeshift's model: gain error, offset, noise and supply rectification, with parameters from block simulations."""
