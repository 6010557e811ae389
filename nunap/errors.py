"""Post-processing failures"""


class PostError(Exception):
    pass
