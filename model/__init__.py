"""Edge-by-edge model of legpll."""
