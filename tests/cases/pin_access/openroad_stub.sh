#!/bin/sh
# Stands in for openroad: prints STUB_LOG, copies STUB_RESULT into the run folder, exits with STUB_EXIT
[ -n "$STUB_LOG" ] && cat "$STUB_LOG"
[ -n "$STUB_RESULT" ] && cp "$STUB_RESULT" access_points.json
exit "${STUB_EXIT:-0}"
