from ascsize.report import replace_section

REPORT = "# rxmix sizing\n\n## Sizes\n\nold sizes\n\n## Linearity\n\nold figures\n\n## Injectors\n\nold check\n"


def test_section_is_replaced_and_the_others_kept(tmp_path):
    report = tmp_path / "report.md"
    report.write_text(REPORT)
    replace_section(report, "## Linearity", "## Linearity\n\nnew figures\n")
    text = report.read_text()
    assert "old figures" not in text and text.count("## Linearity") == 1
    assert text.endswith("## Linearity\n\nnew figures\n")
    assert "old sizes" in text and "old check" in text


def test_missing_section_and_missing_report_are_appended(tmp_path):
    report = tmp_path / "report.md"
    replace_section(report, "## Linearity", "## Linearity\n\nfigures\n")
    assert report.read_text() == "\n\n## Linearity\n\nfigures\n"
    replace_section(report, "## Loops", "## Loops\n\nmargins\n")
    assert report.read_text().endswith("## Linearity\n\nfigures\n\n## Loops\n\nmargins\n")


def test_a_longer_title_is_not_taken_for_a_shorter_one(tmp_path):
    report = tmp_path / "report.md"
    report.write_text("## Prediction against the conv bench after extraction\n\nmerged\n")
    replace_section(report, "## Prediction against the conv bench", "## Prediction against the conv bench\n\nschematic\n")
    assert "merged" in report.read_text() and "schematic" in report.read_text()
