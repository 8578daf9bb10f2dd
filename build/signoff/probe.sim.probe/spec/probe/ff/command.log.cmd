cd /work/main && bash -e -o pipefail -c 'bash -c '"'"'env | grep SIGNOFF; cat $SIGNOFF_HEADER; head -50 $SIGNOFF_NETLIST; echo x = 1'"'"''
