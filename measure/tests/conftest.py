# ----------------------------------------------------------------------------
# conftest.py   Fixture that runs a module through main()
# ----------------------------------------------------------------------------

import pytest

from measure.tests.synthetic import parse_figures


@pytest.fixture
def run_main(monkeypatch, capsys):
    """Call module.main(argv) with SIGNOFF_DIR set; return (code, figures, stderr)."""

    def call(module, folder, argv, vdd=None):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        if vdd is None:
            monkeypatch.delenv("SIGNOFF_VDD", raising=False)
        else:
            monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
        code = module.main(argv)
        out, err = capsys.readouterr()
        figures = parse_figures(out)
        if code != 0:
            assert figures == {}, "a failed measurement printed a figure"
            assert err.strip(), "a failed measurement gave no reason"
        return code, figures, err

    return call
