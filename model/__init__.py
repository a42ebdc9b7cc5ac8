"""bocage-tx output model."""
