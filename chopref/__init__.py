"""ullchopref benches, measurements and model."""
