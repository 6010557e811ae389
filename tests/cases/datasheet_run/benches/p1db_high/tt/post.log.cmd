cd /project && bash -e -o pipefail -c 'python3 -m nunap.post p1db p1db.txt --freq 6.5e9 --start 5e-10 --hold 1e-09 --window 4e-10 --levels 3'
