"""Splits, features, the warp and the models fitted on a sweep."""
