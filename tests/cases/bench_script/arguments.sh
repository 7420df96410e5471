# ARGUMENTS
# Every stand-in insists on the command line that scripts/bench gives ovgen.
[ $# -eq 8 ] && [ "$1" = --cell ] && [ "$3" = --gds ] && [ "$5" = --lef ] && [ "$7" = --report ] ||
    { echo "stand-in: unexpected arguments: $*" >&2; exit 2; }
stem=$(basename "$2" .toml)
out=$(dirname "$8")
[ "$4" = "$out/$stem.gds" ] && [ "$6" = "$out/$stem.lef" ] && [ "$8" = "$out/$stem.json" ] ||
    { echo "stand-in: outputs not named after $stem: $*" >&2; exit 2; }
report=$8
