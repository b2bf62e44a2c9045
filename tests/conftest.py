import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from patpoly import ideal, measure, trim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def cases():
    return CASES


def ideal_measure(process_rc):
    """Trim trial on the ideal cascade, measured the way a bench would."""
    def measure_code(code):
        wanted, image = ideal.drives(trim.TRIM_HZ, ideal.rc_of_code(code, process_rc))
        rejection = measure.rejection(wanted, image)
        rho = measure.rho(wanted, image)
        return trim.Trial(code, complex(rho[0]), float(rejection.db[0]), float(rejection.db[1]))
    return measure_code


def band_by_code(process_rc):
    return {code: measure.band_minimum(measure.BAND_HZ, ideal.rejection_db(measure.BAND_HZ, ideal.rc_of_code(code, process_rc)))[0]
            for code in ideal.CODES}
