cd . && bash -e -o pipefail -c 'python3 scripts/model_run.py model'
