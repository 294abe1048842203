"""Command benches that signoff runs once per corner."""
