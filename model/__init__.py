"""Phase-domain model of the Quavel PLL."""
