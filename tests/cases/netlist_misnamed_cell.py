"""Cell file whose module is not named after the file."""

import hdl21 as h


@h.module
class other_name:
    A = h.Input()
