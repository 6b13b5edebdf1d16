import re
from pathlib import Path


def replace_section(report, title, body):
    """Write body into the report in place of the section under title, or at its end."""
    report = Path(report)
    text = report.read_text() if report.is_file() else ""
    text = re.sub(rf"\n{re.escape(title)}\n.*?(?=\n## |\Z)", "", text, flags=re.DOTALL).rstrip("\n")
    report.write_text(text + "\n\n" + body)
