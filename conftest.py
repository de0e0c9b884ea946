# Repository root: pytest puts this folder on sys.path, so tests import the measure package.
