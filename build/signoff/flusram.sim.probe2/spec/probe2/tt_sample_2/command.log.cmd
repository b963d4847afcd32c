cd /work/main && bash -e -o pipefail -c 'bash benches/probe2.sh'
