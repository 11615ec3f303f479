#!/bin/sh
# Stands in for git in the CI script's test: git status --porcelain prints $CI_GIT_STATUS, and
# CI_GIT_FAILS=1 makes it fail as outside a checkout.
[ "$CI_GIT_FAILS" = 1 ] && { echo "fatal: not a git repository" >&2; exit 128; }
[ "$*" = "status --porcelain" ] || { echo "ci_git.sh: unexpected git $*" >&2; exit 2; }
[ -n "$CI_GIT_STATUS" ] && echo "$CI_GIT_STATUS"
exit 0
