def edited_copy(real, folder, old, new):
    """A copy of a real input file in folder, with one exact text replaced."""
    text = real.read_text()
    assert text.count(old) == 1
    path = folder / real.name
    path.write_text(text.replace(old, new))
    return path
