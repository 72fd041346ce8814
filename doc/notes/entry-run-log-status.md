# Run logs: a failed or stopped run no longer blocks its rerun

A run log was created when the run started and never rewritten. A run that failed or was
interrupted left a log with no end, and its name stayed taken until the file was removed by hand.

Every log now ends with `exit status N`. The status is what the run returns (under
`sys.exit(main())`), 1 with the traceback for an exception, and 130 or 143 with `stopped by SIGINT`
or `stopped by SIGTERM` for a stop. The log copies stderr as well as stdout, so a run's own error
message comes just before the status. The with block cannot see the value its function returns,
so the log reads it through a profile hook that is removed as soon as that function returns.

A rerun under the same name replaces a log whose last line is a status other than 0, and its header
gains a line such as `# replaces a failed run started 2026-12-21 20:37 UTC (exit status 1)`. A log
ending in `exit status 0` is never rewritten, and neither is a log with no status line, because
every log in `runs/` from before this change ends that way after a completed run. A run killed
with SIGKILL leaves no status either, so its log must be removed by hand.

The cases are in `tests/test_record.py`, the stops on a real child process.
