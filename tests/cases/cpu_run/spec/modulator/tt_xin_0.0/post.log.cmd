cd . && bash -e -o pipefail -c 'python3 scripts/density.py'
