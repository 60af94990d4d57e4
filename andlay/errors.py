# ==============================================================================
# errors.py  Parameter errors of the primitives
# ==============================================================================


class ParameterError(ValueError):
    """A primitive parameter outside its allowed range."""

    def __init__(self, primitive, parameter, value, allowed):
        self.primitive = primitive
        self.parameter = parameter
        self.value = value
        self.allowed = allowed
        super().__init__(f"{primitive}: parameter '{parameter}' = {value!r} is invalid; allowed: {allowed}")
