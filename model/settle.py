"""When the loop's phase error is back inside its dither after a disturbance."""


def back_in_dither(compares, after_s, limit_s, count=8):
    """Time of the count-th compare in a row with |error| <= limit_s after the first one outside it.

    compares are (time, error) pairs in time order, and only those from after_s on are read. Where
    no compare leaves the dither, the disturbance moved nothing and after_s is returned. None means
    that the error had not come back by the last compare.
    """
    following = [(time, abs(error)) for time, error in compares if time >= after_s]
    outside = next((index for index, (_, error) in enumerate(following) if not error <= limit_s), None)
    if outside is None:
        return after_s
    inside = 0
    for time, error in following[outside:]:
        inside = inside + 1 if error <= limit_s else 0
        if inside == count:
            return time
    return None
