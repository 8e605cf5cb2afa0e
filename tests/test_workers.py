import json

import pytest

from amesize.devices import characterise
from amesize.model import fit
from amesize.sizing import record


# the same files with one worker and with two
@pytest.mark.slow
def test_characterise_and_fit_alike_with_one_and_two_workers(cases, tmp_path, monkeypatch):
    # one length beside the pass device's, to keep the test short; the grid does not bear on the workers
    monkeypatch.setattr(characterise, "LENGTHS_UM", (0.5,))
    rec = record.load(cases / "records" / "good.toml")
    limits = cases / "limits" / "sf_hot.toml"
    fits = {}
    for jobs in (1, 2):
        tables = tmp_path / f"tables_{jobs}"
        characterise.run_all(rec, limits, tables, tmp_path / "runs", jobs)
        fits[jobs] = json.dumps(fit.fit_all(rec, limits, tables, jobs), indent=1)

    names = sorted(path.name for path in (tmp_path / "tables_1").iterdir())
    assert names == sorted(path.name for path in (tmp_path / "tables_2").iterdir())
    assert len(names) == 4
    for name in names:
        assert (tmp_path / "tables_1" / name).read_bytes() == (tmp_path / "tables_2" / name).read_bytes(), name
    assert fits[1] == fits[2]
    assert len(json.loads(fits[1])["sets"]) == 4
