cd . && bash -e -o pipefail -c flow/run_flow.sh
