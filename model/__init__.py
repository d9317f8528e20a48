"""Edge-by-edge model of the MDLL, with per-stage delay tables fitted at each corner."""
