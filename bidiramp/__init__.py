"""Python tools for the bidiramp amplifier macro."""
