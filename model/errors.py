class BlockError(Exception):
    """a block result that is missing, garbled or from a dead circuit"""
