#!/usr/bin/env bash
# klayout in batch mode with the kit's PCells, in a TMPDIR of its own: IHP's PCell library writes each
# module to $TMPDIR/<module>_pre.py and deletes it, so two runs sharing one TMPDIR fail at random.
set -euo pipefail
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
TMPDIR=$tmp KLAYOUT_PATH=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/klayout klayout -zz "$@"
