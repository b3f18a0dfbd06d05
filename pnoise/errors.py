class PnoiseError(Exception):
    """Raised for any input, simulation or measurement the estimator refuses."""
