# Python packages for CI
# Sourced by .ci/run. It can also be sourced alone, from the project root,
# to give a shell the same python3 as a CI run.

packages=(pytest numpy)
mkdir -p build

# Install for the python3 on PATH
echo "ci: installing ${packages[*]} for $(command -v python3)"
if ! python3 -m pip install --quiet --disable-pip-version-check "${packages[@]}" 2>build/pip.log; then
  # Debian's own python3 refuses pip (externally-managed-environment), so
  # install into build/venv and put its bin first on PATH. Make's PYTHON and
  # the python3 of signoff's post and command lines then find the packages.
  echo "ci: pip refused (build/pip.log), installing into build/venv"
  if ! python3 -c 'import ensurepip, venv' 2>/dev/null; then
    echo "ci: python3 has no venv module, installing python3-venv"
    apt-get install -y -qq python3-venv >/dev/null
  fi
  python3 -m venv build/venv
  build/venv/bin/python3 -m pip install --quiet --disable-pip-version-check "${packages[@]}"
  export PATH="$PWD/build/venv/bin:$PATH"
fi

# Check the packages
python3 -c 'import numpy, pytest' || { echo "ci: $(command -v python3) cannot import numpy and pytest" >&2; exit 1; }
echo "ci: python3 is $(command -v python3)"
