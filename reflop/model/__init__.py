"""Models that predict the labels of resized cells from the sweep."""
