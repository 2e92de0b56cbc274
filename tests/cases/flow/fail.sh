#!/bin/sh
# Stand-in for a flow run that fails
echo "flow stopped"
exit 3
