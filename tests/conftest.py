# Shared pytest settings


def pytest_configure(config):
    config.addinivalue_line("markers", "block: reads build/block; make test runs it after make block")
