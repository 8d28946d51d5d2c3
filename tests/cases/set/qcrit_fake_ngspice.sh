#!/bin/sh
# Stands in for ngspice -p. The first line of deck.sp picks the fault: "* exit" ends at once, "* ends" ends at
# the first meas, "* silent" prints no value, and "* value TEXT" prints "held = TEXT" for every meas.
read -r mode < deck.sp
if [ "$mode" = "* exit" ]; then
  exit 1
fi

while IFS= read -r line; do
  case "$line" in
    quit) exit 0 ;;
    "echo "*) printf '%s\n' "${line#echo }" ;;
    meas*)
      case "$mode" in
        "* ends") exit 0 ;;
        "* value "*) printf 'held = %s\n' "${mode#"* value "}" ;;
      esac ;;
  esac
done
