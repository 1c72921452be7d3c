"""Generated sections of a document, kept between a begin and an end marker."""


class SectionError(RuntimeError):
    pass


def replaced(text, begin, end, section):
    """text with the one part from begin to end (markers included) replaced by section."""
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise SectionError(f"the document has no single section from {begin!r} to {end!r}")
    return text[:text.index(begin)] + section + text[text.index(end) + len(end):]
