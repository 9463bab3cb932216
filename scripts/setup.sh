#!/usr/bin/env bash
# Packages the project installs itself: make and patch from apt, then requirements.txt
set -euo pipefail
cd "$(dirname "$0")/.."

# pip keeps its cache under HOME
export HOME="${HOME:-$(mktemp -d)}"
[ -d "$HOME" ] || mkdir -p "$HOME"

if command -v apt-get >/dev/null; then
  sudo=""
  [ "$(id -u)" -eq 0 ] || sudo=sudo
  $sudo apt-get update -qq
  DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y -qq make patch >/dev/null
fi

python3 -m pip install -q --disable-pip-version-check -r requirements.txt
