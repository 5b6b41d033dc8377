import pytest

from sarto.layout import rules as rule_table, template as template_table


@pytest.fixture(scope="session")
def s_template():
    return template_table.load("s")


@pytest.fixture(scope="session")
def t_template():
    return template_table.load("t")


@pytest.fixture(scope="session")
def rules():
    return rule_table.load()
