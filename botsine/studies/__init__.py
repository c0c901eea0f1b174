"""Studies behind the sizes."""
