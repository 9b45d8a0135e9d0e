from model.errors import BlockError
