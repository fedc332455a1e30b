def arc_name(related, pin, timing_type):
    return f"{related}/{pin}/{timing_type}"
