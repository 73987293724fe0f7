# ==============================================================================
# geode_probe -- measurements on geode-probe records
# ==============================================================================

class RecordError(ValueError):
    """A record is missing, empty or cannot be read."""
