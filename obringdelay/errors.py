class ObringdelayError(Exception):
    pass
