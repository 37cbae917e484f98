"""legpll benches, measurements and model."""
