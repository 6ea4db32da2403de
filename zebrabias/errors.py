class ZebrabiasError(ValueError):
    """Bad input to a generator; the message says what to change."""
