def arc_name(related, pin, timing_type, when=None):
    """RELATED/PIN/TYPE, with the arc's Liberty `when` in brackets after the type where it has one."""
    name = f"{related}/{pin}/{timing_type}"
    if when:
        if any(mark in when for mark in "/ ()"):
            raise ValueError(f"cannot name an arc by the condition '{when}'")
        name += f"({when})"
    return name
