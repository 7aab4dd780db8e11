# ----------------------------------------------------------------------------
# s2_post.py    figures of the s2 bench
# ----------------------------------------------------------------------------
from nmos_post import entry, main

if __name__ == "__main__":
    entry("s2_post", lambda: main("s2"))
