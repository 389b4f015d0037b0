"""Design studies of the lcdbuf schematic, each runnable from the project root."""
