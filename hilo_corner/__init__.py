"""hilo-corner: standard-cell characterisation across supply and temperature."""
