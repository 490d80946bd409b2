"""Command benches and post-processors that signoff runs."""
