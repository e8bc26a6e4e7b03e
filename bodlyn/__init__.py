"""Bodlyn GPS L1 receive front end: simulation helpers, measurements and trim."""
