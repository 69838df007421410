#!/usr/bin/env bash
# ==========================================================================
# test.sh  characterisation, tests, unseen points and sign-off
# ==========================================================================
set -uo pipefail
cd "$(dirname "$0")/.."
export TMPDIR=/tmp
python=build/venv/bin/python
status=0

stage() {
    local name=$1
    shift
    local start=$SECONDS
    echo "==== stage: $name"
    "$@"
    local result=$?
    echo "==== stage: $name took $((SECONDS - start)) s, exit $result"
    return $result
}

# Pending list, printed whole
echo "==== signoff/pending"
cat signoff/pending

stage install bash scripts/install.sh || exit 1
stage characterise $python -m aldric characterise --quiet || exit 1
stage unit-tests $python -m pytest -q -m "not identity" tests || status=1
stage identity $python -m pytest -q -m identity tests/test_identity.py || status=1
stage unseen-points $python -m aldric verify || status=1
stage table-audit $python -m aldric audit || status=1
stage mapping $python -m aldric map || status=1
stage benchmark $python -m aldric bench || status=1
stage signoff signoff run signoff/aldric.toml || status=1
exit $status
