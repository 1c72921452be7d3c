import pytest

from vesra import sections

BEGIN, END = "<!-- table -->", "<!-- end of table -->"


def test_the_section_is_replaced_once_or_refused():
    page = f"# Datasheet\n\n{BEGIN}\nold\n{END}\n\nmore\n"
    new = sections.replaced(page, BEGIN, END, f"{BEGIN}\nnew\n{END}")
    assert "new" in new and "old" not in new and new.endswith("more\n") and new.startswith("# Datasheet")
    with pytest.raises(sections.SectionError):
        sections.replaced("# Datasheet\n", BEGIN, END, "x")
    with pytest.raises(sections.SectionError):
        sections.replaced(page + page, BEGIN, END, "x")
    with pytest.raises(sections.SectionError):
        sections.replaced(f"{END}\n{BEGIN}\n", BEGIN, END, "x")
