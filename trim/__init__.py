"""Tsura's production trim: band figures from raw S21 and the trim procedure."""
