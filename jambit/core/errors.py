class DescriptionError(ValueError):
    """A cell description that can't be built, with the field that is wrong."""
