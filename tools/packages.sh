#!/usr/bin/env bash
# usage: packages.sh [--debian NAME...] [--pypi NAME...]
# With no arguments the project's own lists below are installed.
set -euo pipefail

# PROJECT PACKAGES
debian=(cmake g++ make libboost-dev libgtest-dev nlohmann-json3-dev time util-linux)
pypi=(pytest)

if [ $# -gt 0 ]; then
  debian=()
  pypi=()
  list=
  for argument in "$@"; do
    case "$argument" in
      --debian) list=debian ;;
      --pypi) list=pypi ;;
      -*) echo "packages: unknown option $argument" >&2; exit 2 ;;
      *)
        case "$list" in
          debian) debian+=("$argument") ;;
          pypi) pypi+=("$argument") ;;
          *) echo "packages: $argument is given before --debian or --pypi" >&2; exit 2 ;;
        esac ;;
    esac
  done
  if [ ${#debian[@]} -eq 0 ] && [ ${#pypi[@]} -eq 0 ]; then
    echo "packages: no package named after $*" >&2
    exit 2
  fi
fi

# DEBIAN
missing=()
for package in "${debian[@]}"; do
  status=$(dpkg-query -W -f='${db:Status-Status}' "$package" 2>/dev/null || true)
  [ "$status" = installed ] || missing+=("$package")
done

if [ ${#missing[@]} -gt 0 ]; then
  echo "packages: installing from Debian: ${missing[*]}"
  if [ "$(id -u)" -ne 0 ]; then
    echo "packages: apt needs root to install ${missing[*]}; run this step as root" >&2
    exit 1
  fi
  export DEBIAN_FRONTEND=noninteractive

  # A fresh machine may hold no package lists, so a failed install is retried once after an update
  if ! apt-get install -y --no-install-recommends "${missing[@]}" >/dev/null 2>&1; then
    apt-get update >/dev/null 2>&1 || echo "packages: apt-get update failed" >&2
    if ! apt-get install -y --no-install-recommends "${missing[@]}" >/dev/null; then
      for package in "${missing[@]}"; do
        candidate=$(apt-cache policy "$package" 2>/dev/null | awk '$1 == "Candidate:" { print $2 }')
        if [ -z "$candidate" ] || [ "$candidate" = "(none)" ]; then
          echo "packages: Debian package $package can't be had: apt knows no candidate for it" >&2
        fi
      done
      echo "packages: apt-get install failed for ${missing[*]}" >&2
      exit 1
    fi
  fi
fi

# PYPI
missing=()
for package in "${pypi[@]}"; do
  python3 -c 'import importlib.metadata, sys; importlib.metadata.version(sys.argv[1])' "$package" 2>/dev/null \
    || missing+=("$package")
done

for package in "${missing[@]}"; do
  echo "packages: installing from PyPI: $package"
  if ! python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore "$package"; then
    echo "packages: PyPI package $package can't be had: pip install failed" >&2
    exit 1
  fi
done
