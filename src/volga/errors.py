class VolgaError(Exception):
    """A failure the user can act on; the CLI prints str(err) on one line and exits 1."""
