#!/usr/bin/env bash
# Python packages for the benches, tests and plots
set -euo pipefail

# Check each interpreter given, install what it lacks
modules=(numpy pytest matplotlib klayout.db)
declare -A pip_name=([numpy]=numpy [pytest]=pytest [matplotlib]=matplotlib [klayout.db]=klayout)
declare -A apt_name=([numpy]=python3-numpy [pytest]=python3-pytest [matplotlib]=python3-matplotlib)

lacking() {
  local python=$1 module
  for module in "${modules[@]}"; do
    "$python" -c "import $module" 2> /dev/null || echo "$module"
  done
}

apt_updated=
apt_install() {
  if [ "$(id -u)" != 0 ] || ! command -v apt-get > /dev/null; then
    return 1
  fi
  [ -n "$apt_updated" ] || { apt-get update -qq; apt_updated=1; }
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "$@" > /dev/null
}

for python in "$@"; do
  path=$(command -v "$python") || { echo "setup: error: no interpreter $python"; exit 1; }
  missing=$(lacking "$python")
  [ -n "$missing" ] || continue
  echo "setup: $python lacks $(echo $missing); installing"

  # The system interpreter takes Debian's packages, pip only for the rest
  if [ "$(readlink -f "$path")" = "$(readlink -f /usr/bin/python3 2> /dev/null)" ]; then
    debs=()
    for module in $missing; do
      [ -n "${apt_name[$module]:-}" ] && debs+=("${apt_name[$module]}")
    done
    "$python" -m pip --version > /dev/null 2>&1 || debs+=(python3-pip)
    [ ${#debs[@]} -eq 0 ] || apt_install "${debs[@]}" || true
    missing=$(lacking "$python")
    extra=(--break-system-packages)
  else
    extra=()
  fi
  if [ -n "$missing" ]; then
    wheels=()
    for module in $missing; do wheels+=("${pip_name[$module]}"); done
    PIP_ROOT_USER_ACTION=ignore "$python" -m pip install -q "${extra[@]}" "${wheels[@]}" || true
  fi

  missing=$(lacking "$python")
  if [ -n "$missing" ]; then
    echo "setup: error: $python still lacks $(echo $missing);" \
         "install them (pip install ${pip_name[*]}) and run make again"
    exit 1
  fi
done
echo "setup: every interpreter has ${modules[*]}"
