import re

from sarto import provenance


def test_a_clean_tree_is_described_by_its_date_and_commit():
    stamp = {"date": "2026-01-02 03:04 UTC", "commit": "0123456789ab", "uncommitted_changes": False}

    assert provenance.describe(stamp) == "on 2026-01-02 03:04 UTC from commit 0123456789ab"


def test_a_tree_with_changes_says_so():
    stamp = {"date": "2026-01-02 03:04 UTC", "commit": "0123456789ab", "uncommitted_changes": True}

    assert provenance.describe(stamp) == "on 2026-01-02 03:04 UTC from commit 0123456789ab, with uncommitted changes"


def test_a_tree_outside_git_names_no_commit():
    stamp = {"date": "2026-01-02 03:04 UTC", "commit": provenance.NO_WORK_TREE, "uncommitted_changes": True}

    assert provenance.describe(stamp) == "on 2026-01-02 03:04 UTC, in a tree outside git"


def test_this_checkout_is_stamped_with_its_head_commit():
    stamp = provenance.run_stamp()

    assert re.fullmatch(r"[0-9a-f]{12}", stamp["commit"])
    assert re.fullmatch(r"\d{4}-\d\d-\d\d \d\d:\d\d UTC", stamp["date"])
