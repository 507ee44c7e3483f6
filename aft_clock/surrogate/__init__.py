"""Current-source surrogate"""


class SurrogateError(RuntimeError):
    pass
