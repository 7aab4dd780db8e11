# ----------------------------------------------------------------------------
# s1_post.py    figures of the s1 bench
# ----------------------------------------------------------------------------
from nmos_post import entry, main

if __name__ == "__main__":
    entry("s1_post", lambda: main("s1"))
