Hand-written records in the printed formats of the sign-off run's values.csv, the isolation, converged, trimpath and held testbenches, typed for tests/test_plots.py with rounded figures. None is simulator output. The tests lay the isolation records out as a run's folders (NAME/command.log) in a temporary directory.
